# ngspice workers of the direct runs

import os

import pytest

from padmodels.checks import direct
from padmodels.checks.direct import DirectError, worker_count

CELL = "sg13g2_IOPadOut4mA"


@pytest.mark.parametrize("jobs", [None, 1, 3])
def test_outside_signoff_the_count_is_that_of_j(jobs):
    print(f"workers outside signoff, -j {jobs}: {worker_count(jobs, {'OMP_NUM_THREADS': '2'})}")
    assert worker_count(jobs, {"OMP_NUM_THREADS": "2"}) == jobs
    assert worker_count(jobs, {"SIGNOFF_DIR": ""}) == jobs


@pytest.mark.parametrize("cores", ["1", "2", "7", " 4\n"])
def test_under_signoff_the_count_is_that_of_the_cores_given(cores):
    environment = {"SIGNOFF_DIR": "/tmp/signoff", "OMP_NUM_THREADS": cores}
    print(f"workers under signoff with OMP_NUM_THREADS={cores!r}: {worker_count(None, environment)}")
    assert worker_count(None, environment) == int(cores)
    assert worker_count(int(cores), environment) == int(cores)


@pytest.mark.parametrize("cores", [None, "", "0", "-1", "two", "1.5", "2 cores", "0x2"])
def test_under_signoff_a_missing_or_garbled_core_count_fails(cores):
    environment = {"SIGNOFF_DIR": "/tmp/signoff"}
    if cores is not None:
        environment["OMP_NUM_THREADS"] = cores
    with pytest.raises(DirectError) as failed:
        worker_count(None, environment)
    print(f"  {failed.value}")
    assert "OMP_NUM_THREADS" in str(failed.value)


@pytest.mark.parametrize("jobs, cores", [(1, "2"), (2, "1")])
def test_under_signoff_a_j_other_than_the_cores_given_fails(jobs, cores):
    with pytest.raises(DirectError) as failed:
        worker_count(jobs, {"SIGNOFF_DIR": "/tmp/signoff", "OMP_NUM_THREADS": cores})
    print(f"  {failed.value}")
    assert f"-j {jobs}" in str(failed.value) and f"{cores} cores" in str(failed.value)


@pytest.mark.parametrize("text", ["0", "-1", "-8", "two", ""])
def test_j_below_one_or_not_a_count_ends_with_a_message(capsys, text):
    with pytest.raises(SystemExit) as ended:
        direct.parser().parse_args(["--cell", CELL, "-j", text])
    message = capsys.readouterr().err
    print(f"  {message.strip().splitlines()[-1]}")
    assert ended.value.code == 2 and "-j" in message and repr(text) in message


def test_j_of_one_is_taken():
    assert direct.parser().parse_args(["--cell", CELL, "-j", "1"]).jobs == 1


# One core, and one more than the machine has, which only OMP_NUM_THREADS can give
@pytest.mark.parametrize("cores", ["1", str((os.cpu_count() or 1) + 1)])
def test_main_gives_the_runner_the_cores_of_the_bench(kit, monkeypatch, tmp_path, capsys, cores):
    header, library = tmp_path / "header.lib", tmp_path / "written.lib"
    header.write_text("library (header) {\n}\n")
    library.write_text("library (written) {\n}\n")
    for name, value in {"SIGNOFF_CORNER": "typ", "SIGNOFF_HEADER": str(header), "OMP_NUM_THREADS": cores,
                        "SIGNOFF_NETLIST": str(tmp_path / "netlist.spi"), "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)

    # Stop at the runner, having seen its worker count
    asked = []

    def runner(folder, jobs, session_points):
        asked.append(jobs)
        raise DirectError("stopped at the runner")

    monkeypatch.setattr(direct, "Runner", runner)
    assert direct.main(["--cell", CELL, "--lib", str(library)]) == 1
    print(f"  OMP_NUM_THREADS={cores}: runner asked for {asked} workers; {capsys.readouterr().err.strip()}")
    assert asked == [int(cores)]
