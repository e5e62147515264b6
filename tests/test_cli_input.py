# Command input and output folders

import argparse
import subprocess
from pathlib import Path

import pytest

from padmodels import cli
from padmodels.characterise import Characteriser, Result
from padmodels.tables import ArcTables

PYTHON = Path(__file__).resolve().parents[1] / ".venv" / "bin" / "python"
PAD = "sg13g2_IOPadOut4mA"
MESSAGE = "-j must be a positive count of ngspice workers"


def blocked(tmp_path, name):
    """A folder that can't be made or written in. chmod does not stop root, so for root the folder lies below a
    regular file instead of in a read-only folder."""
    parent = tmp_path / f"{name}-parent"
    parent.mkdir()
    parent.chmod(0o555)
    try:
        (parent / "probe").touch()
    except PermissionError:
        print(f"  {parent} is read-only")
        return parent / name
    (parent / "probe").unlink()
    parent.rmdir()
    parent.write_text("")
    print(f"  chmod does not stop this user, so {name} lies below the regular file {parent}")
    return parent / name


def nothing_simulated(build):
    assert not list(Path(build).glob("cache/**/*.json")), "a point was simulated"
    assert not list(Path(build).glob("netlist/*.spi")), "the netlist was prepared"


# Count of ngspice workers

@pytest.mark.parametrize("text, count", [("1", 1), ("2", 2), ("64", 64)])
def test_workers_takes_a_positive_count(text, count):
    assert cli.workers(text) == count


@pytest.mark.parametrize("text", ["0", "-1", "-8", "x", "", "2.5", "1e3"])
def test_workers_refuses_others(text):
    print(f"  -j {text!r}")
    with pytest.raises(argparse.ArgumentTypeError, match=f"^{MESSAGE}, not "):
        cli.workers(text)


@pytest.mark.parametrize("command", ["run", "refine", "convergence", "stoptime"])
@pytest.mark.parametrize("text", ["0", "-1", "x"])
def test_bad_count_ends_the_command(command, text):
    if not PYTHON.is_file():
        pytest.fail(f"{PYTHON} is missing")
    result = subprocess.run([str(PYTHON), "-m", "padmodels", command, "-j", text], capture_output=True, text=True,
                            timeout=60)
    print(f"  padmodels {command} -j {text}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode == 2
    assert f"padmodels {command}: error: argument -j/--jobs: {MESSAGE}, not '{text}'" in result.stderr
    assert "Traceback" not in result.stderr


# Output folders, checked before any simulation

def test_run_in_unwritable_build_folder_stops(kit, tmp_path, capsys):
    build = blocked(tmp_path, "build")
    code = cli.main(["run", "--build", str(build), "-j", "2"])
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert code == 1
    assert err.startswith(f"padmodels: can't write in {build}: ")
    assert "Traceback" not in err
    assert not build.exists() or not any(build.iterdir())


@pytest.mark.parametrize("corners, blocked_corner", [(["typ"], "typ"), (["typ", "slow"], "slow"),
                                                     (["slow", "typ"], "slow")])
def test_run_with_unwritable_liberty_folder_stops(kit, tmp_path, capsys, corners, blocked_corner):
    build, lib = tmp_path / "build", tmp_path / "lib"
    lib.mkdir()
    (lib / blocked_corner).write_text("")
    print(f"  corners {', '.join(corners)}, {lib / blocked_corner} is a regular file")
    code = cli.main(["run", "--build", str(build), "--lib", str(lib), "-j", "2",
                     *[word for corner in corners for word in ("--corner", corner)]])
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert code == 1
    assert err.startswith(f"padmodels: can't write in {lib / blocked_corner}: ")
    nothing_simulated(build)


def test_run_with_default_liberty_folder_blocked_stops(kit, tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    (build / "lib").write_text("")
    code = cli.main(["run", "--build", str(build), "-j", "2"])
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert code == 1
    assert err.startswith(f"padmodels: can't write in {build / 'lib' / 'typ'}: ")
    nothing_simulated(build)


@pytest.mark.parametrize("blocked_file", ["report", "index"])
def test_refine_with_unwritable_output_stops(kit, tmp_path, capsys, blocked_file):
    build = tmp_path / "build"
    paths = {"report": tmp_path / "reports" / "grid_refinement.md", "index": tmp_path / "index" / "index.toml"}
    paths[blocked_file] = blocked(tmp_path, blocked_file) / paths[blocked_file].name
    code = cli.main(["refine", "--build", str(build), "--pad", PAD, "--corner", "typ", "-j", "2",
                     "--report", str(paths["report"]), "--index", str(paths["index"])])
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert code == 1
    assert err.startswith(f"padmodels: can't write in {paths[blocked_file].parent}: ")
    nothing_simulated(build)


# Liberty folder of a run

def made_up_result(pad, corner):
    slews, loads = pad.grids[("c2p", "pad", "combinational")]
    tables = {name: [[offset + 0.1 * row + 0.01 * column for column in range(len(loads))] for row in range(len(slews))]
              for offset, name in enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition"), 1)}
    arc = ArcTables("c2p", "pad", "combinational", "positive_unate", list(slews), list(loads), tables)
    capacitance = {"rise_capacitance": 0.0123, "fall_capacitance": 0.0125, "capacitance": 0.0124}
    return Result(pad, corner, [arc], {"c2p": capacitance}, {"pad": "c2p"}, 5e-9, len(slews) * len(loads), 1.0,
                  windows={"c2p": 5e-9})


def test_run_writes_to_its_liberty_folder(kit, tmp_path, capsys, monkeypatch):
    build, lib = tmp_path / "build", tmp_path / "lib"

    # Stand made-up tables in for the simulation, which this test does not need
    monkeypatch.setattr(Characteriser, "characterise",
                        lambda self, pad, corner, progress=None: made_up_result(pad, corner))
    code = cli.main(["run", "--build", str(build), "--lib", str(lib), "--corner", "typ", "--corner", "fast",
                     "-j", "2"])
    out = capsys.readouterr().out
    print(out, end="")
    assert code == 0
    for corner in ("typ", "fast"):
        assert f"Liberty: {lib / corner / PAD}.lib" in out
        assert (lib / corner / f"{PAD}.lib").read_text().startswith("/*")
    assert not (build / "lib").exists()
