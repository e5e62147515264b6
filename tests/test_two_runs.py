# Two runs of one pad at once on one build folder

import os
import shutil
import subprocess
import sys
import time

import pytest

PAD = "sg13g2_IOPadOut4mA"
CORNER = "typ"


def start(build, lib, run):
    command = [sys.executable, "-m", "padmodels", "run", "--pad", PAD, "--corner", CORNER, "-j", "2",
               "--build", str(build), "--lib", str(lib)]
    return subprocess.Popen(command, env={**os.environ, "PADMODELS_RUN": run}, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish(process, label):
    output, _ = process.communicate(timeout=3600)
    for line in output.splitlines()[-3:]:
        print(f"  {label}: {line}")
    assert process.returncode == 0, output[-3000:]


def without_run(path, run):
    """The library text without its header comment line that names the run."""
    text = path.read_text()
    header = text[:text.index("*/")]
    named = [line for line in header.split("\n") if run in line]
    assert len(named) == 1, f"{path} names run {run!r} on {len(named)} header lines"
    return text.replace(named[0] + "\n", "", 1)


def test_two_runs_at_once_write_what_a_lone_run_writes(kit, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shared, alone = tmp_path / "shared", tmp_path / "alone"

    # Run the pad alone, then twice at once on another build folder
    started = time.monotonic()
    print(f"lone run of {PAD} at {CORNER}")
    finish(start(alone, alone / "lib", "lone run"), "lone")
    print(f"two runs of {PAD} at {CORNER} at once")
    first, second = start(shared, tmp_path / "lib-first", "first run"), start(shared, tmp_path / "lib-second",
                                                                             "second run")
    finish(first, "first")
    finish(second, "second")
    print(f"  three runs took {time.monotonic() - started:.1f} s")

    # Check that the two runs used run folders of their own
    folders = sorted(path.name for path in (shared / "runs").iterdir())
    print(f"  run folders of the shared build: {folders}")
    assert len(folders) == 2

    # Compare the libraries apart from the line that names the run
    lone = without_run(alone / "lib" / CORNER / f"{PAD}.lib", "lone run")
    for run, lib in (("first run", tmp_path / "lib-first"), ("second run", tmp_path / "lib-second")):
        text = without_run(lib / CORNER / f"{PAD}.lib", run)
        print(f"  {run}: {len(text)} characters, {'equal to' if text == lone else 'unlike'} the lone run's")
        assert text == lone

    # Run once more on the shared build, which must take every point from the cache that both runs filled
    print(f"third run of {PAD} at {CORNER} on the shared build")
    third = start(shared, tmp_path / "lib-third", "third run")
    output, _ = third.communicate(timeout=3600)
    assert third.returncode == 0, output[-3000:]
    totals = [line for line in output.splitlines() if line.startswith("ngspice points simulated")]
    print(f"  third: {totals}")
    assert totals == [totals[0]] and totals[0].startswith("ngspice points simulated 0, ")
    assert without_run(tmp_path / "lib-third" / CORNER / f"{PAD}.lib", "third run") == lone
