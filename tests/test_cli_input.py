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


@pytest.mark.parametrize("text", ["0", "-1", "-8", "x", "", "2.5", "1e3", "1_6", "+8", " 8", "8\n", "\u0661\u0666"])
def test_workers_refuses_others(text):
    print(f"  -j {text!r}")
    with pytest.raises(argparse.ArgumentTypeError, match=f"^{MESSAGE}, not "):
        cli.workers(text)


@pytest.mark.parametrize("module", ["padmodels.checks.direct", "padmodels.checks.paths",
                                    "padmodels.studies.stoptime"])
def test_commands_below_the_cli_do_not_import_it(module):
    print(f"  importing {module} alone")
    if not PYTHON.is_file():
        pytest.fail(f"{PYTHON} is missing")
    code = f"import sys, {module}; sys.exit('padmodels.cli' in sys.modules)"
    result = subprocess.run([str(PYTHON), "-c", code], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr or f"{module} imports padmodels.cli"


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


# The refined index, checked whole before anything is simulated

def index_copy(tmp_path, change=None):
    """A copy of the committed refined index, with change(text) applied."""
    from padmodels import refine
    text = refine.data_path("sg13g2_index.toml").read_text()
    path = tmp_path / "index.toml"
    path.write_text(change(text) if change else text)
    return path


def renamed_pad(text):
    """The first entry, sg13g2_IOPadIn at fast, renamed to sg13g2_IOPadIn_ in the entry and its count."""
    text = text.replace('pad = "sg13g2_IOPadIn"\ncorner = "fast"', 'pad = "sg13g2_IOPadIn_"\ncorner = "fast"', 1)
    return text.replace("sg13g2_IOPadIn = { fast = 1, slow = 1, typ = 1 }",
                        "sg13g2_IOPadIn = { slow = 1, typ = 1 }\nsg13g2_IOPadIn_ = { fast = 1 }", 1)


def stray_point(corner):
    """A change that puts a load of 0.005 pF in the receive index of InOut30mA at the corner, which its added_2 does
    not list. The receive arc is the last of the pad's four arcs that a characterisation reaches."""
    def change(text):
        start = text.index(f'pad = "sg13g2_IOPadInOut30mA"\ncorner = "{corner}"\nrelated = "pad"')
        line = text.index("index_2 = [", start)
        return text[:line] + "index_2 = [0.005, " + text[line + len("index_2 = ["):]
    return change


@pytest.mark.parametrize("pad, change, words", [
    (PAD, renamed_pad, "sg13g2_IOPadIn_ at fast, pad to p2c combinational: kit sg13g2 holds no signal pad "
                       "'sg13g2_IOPadIn_'"),
    (PAD, stray_point("slow"), "sg13g2_IOPadInOut30mA at slow, pad to p2c combinational: index_2 [0.005, "),
    ("sg13g2_IOPadInOut30mA", stray_point("typ"), "sg13g2_IOPadInOut30mA at typ, pad to p2c combinational: "
                                                  "index_2 [0.005, "),
])
def test_run_on_an_index_that_does_not_match_the_kit_stops_before_simulating(kit, tmp_path, capsys, pad, change,
                                                                             words):
    path, build = index_copy(tmp_path, change), tmp_path / "build"
    print(f"  padmodels run of {pad} at typ on an index with a fault")
    code = cli.main(["run", "--pad", pad, "--corner", "typ", "--index", str(path), "--build", str(build), "-j", "2"])
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert code == 1
    assert err.startswith(f"padmodels: refined index {path} does not match kit sg13g2; ")
    assert words in err
    assert not build.exists()


def test_refine_on_an_index_that_does_not_match_the_kit_stops_before_simulating(kit, tmp_path, capsys):
    path, build = index_copy(tmp_path, renamed_pad), tmp_path / "build"
    code = cli.main(["refine", "--pad", PAD, "--corner", "typ", "--index", str(path), "--build", str(build),
                     "--report", str(tmp_path / "report.md"), "-j", "2"])
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert code == 1
    assert "sg13g2_IOPadIn_ at fast, pad to p2c combinational: kit sg13g2 holds no signal pad" in err
    assert not build.exists() and not (tmp_path / "report.md").exists()


def test_run_on_an_index_cut_at_an_entry_boundary_stops(kit, tmp_path, capsys):
    path = index_copy(tmp_path, lambda text: text[:text.rindex("[[arc]]")])
    code = cli.main(["run", "--index", str(path), "--build", str(tmp_path / "build")])
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert code == 1
    assert "holds 2 [[arc]] entries of sg13g2_IOPadTriOut4mA at typ where its [count] states 3" in err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("pads, corners, named", [
    (["sg13g2_IOPadOut30mA"], ["slow"], "sg13g2_IOPadOut30mA at slow; run padmodels refine for it, or give "
                                        "--kit-grid to run it on the kit's grid, unprobed"),
    ([PAD, "sg13g2_IOPadTriOut16mA"], ["typ", "fast"], "sg13g2_IOPadTriOut16mA at fast; run padmodels refine for "
                                                       "it"),
])
def test_run_of_a_pad_and_corner_with_no_refined_entry_stops(kit, tmp_path, capsys, pads, corners, named):
    build = tmp_path / "build"
    code = cli.main(["run", "--build", str(build), "-j", "2", *[word for pad in pads for word in ("--pad", pad)],
                     *[word for corner in corners for word in ("--corner", corner)]])
    err = capsys.readouterr().err
    print(f"  {err.strip()}")
    assert code == 1
    assert err.startswith("padmodels: the refined index ") and f"holds no entry of {named}" in err
    assert not build.exists()


def tabulated_result(self, pad, corner, progress=None):
    """A result whose one arc takes its index from the characteriser, as a characterisation does, with made-up
    values in place of the simulation."""
    slews, loads, entry = self.grid(pad, corner, "c2p", "pad", "combinational")
    arc = ArcTables("c2p", "pad", "combinational", "positive_unate", slews, loads)

    def measure(points, index_2, account):
        return {(slew, load): {name: offset + 0.1 * slew + 0.01 * load for offset, name in
                               enumerate(("cell_rise", "rise_transition", "cell_fall", "fall_transition"), 1)}
                for slew, load in points}
    self.tabulate(arc, entry, measure, "case", print)
    capacitance = {"rise_capacitance": 0.0123, "fall_capacitance": 0.0125, "capacitance": 0.0124}
    return Result(pad, corner, [arc], {"c2p": capacitance}, {"pad": "c2p"}, 5e-9, len(slews) * len(loads), 1.0,
                  windows={"c2p": 5e-9})


def header(path):
    text = path.read_text()
    return " ".join(line.strip() for line in text[:text.index("*/")].splitlines())


def test_kit_grid_run_says_so_in_the_liberty_header(kit, tmp_path, capsys, monkeypatch):
    build, lib = tmp_path / "build", tmp_path / "lib"
    monkeypatch.setattr(Characteriser, "characterise", tabulated_result)
    code = cli.main(["run", "--build", str(build), "--lib", str(lib), "--pad", "sg13g2_IOPadOut30mA", "--pad", PAD,
                     "--corner", "slow", "-j", "2", "--kit-grid"])
    out = capsys.readouterr().out
    assert code == 0, out
    unprobed = header(lib / "slow" / "sg13g2_IOPadOut30mA.lib")
    refined = header(lib / "slow" / f"{PAD}.lib")
    print(f"  {unprobed[unprobed.index('Index of'):]}")
    print(f"  {refined[refined.index('Index of'):]}")
    assert ("Index of c2p to pad combinational: the kit's grid, unprobed, since padmodels refine wrote no refined "
            "index for it and the kit's grid was asked for (padmodels run --kit-grid).") in unprobed
    assert "the kit's grid, which padmodels refine (run " in refined and "unprobed" not in refined


def refined_result(self, pad, corner, progress=None):
    """A result whose one arc a refinement tabulates, with made-up values in place of the simulation."""
    result = tabulated_result(self, pad, corner, progress)
    result.arcs[0].cost["seconds"] = 1.0
    return result


def test_refine_replaces_every_entry_of_its_pad_and_corner(kit, tmp_path, capsys, monkeypatch):
    from padmodels import refine

    def stale(text):
        # An enable arc of Out4mA at typ, which an earlier run might have left and the kit does not have
        start = text.index('pad = "sg13g2_IOPadOut4mA"\ncorner = "typ"')
        block = text[start:text.index("[[arc]]", start)].replace('related = "c2p"', 'related = "c2p_en"', 1).replace(
            'kind = "combinational"', 'kind = "three_state_enable"', 1)
        return text.replace("sg13g2_IOPadOut4mA = { fast = 1, slow = 1, typ = 1 }",
                            "sg13g2_IOPadOut4mA = { fast = 1, slow = 1, typ = 2 }", 1) + "\n[[arc]]\n" + block
    path, report = index_copy(tmp_path, stale), tmp_path / "report.md"
    before = refine.Index.read(path)
    assert before.counts()[(PAD, "typ")] == 2
    monkeypatch.setattr(Characteriser, "characterise", refined_result)
    monkeypatch.setenv("PADMODELS_RUN", "refine case")
    code = cli.main(["refine", "--pad", PAD, "--corner", "typ", "--index", str(path), "--build", str(tmp_path / "build"),
                     "--report", str(report), "-j", "2"])
    out = capsys.readouterr().out
    print(out, end="")
    assert code == 0
    after = refine.Index.read(path)
    assert after.counts()[(PAD, "typ")] == 1
    assert after.entries[(PAD, "typ", "c2p", "pad", "combinational")].run == "refine case"
    assert {key: entry for key, entry in after.entries.items() if key[:2] != (PAD, "typ")} == {
        key: entry for key, entry in before.entries.items() if key[:2] != (PAD, "typ")}
    assert after.check_kit(kit) is after
    assert '"refine case"' in report.read_text()
