# Simulation rules and the result cache key

import os
import shutil
from pathlib import Path

import pytest

from padmodels import benches, spice
from padmodels.characterise import FIRST_WINDOW, Characteriser
from padmodels.errors import SimulationError

CASES = Path(__file__).parent / "cases"
DECK = "rc_buffer"
POINT = spice.Point("slew=1e-09 load=2e-12", "tran 20p 30n", ("delay_up",), 30e-9)
VERSION = "ngspice-45 : Circuit level simulation program"


# Aborted kit deck

def test_kit_netlist_at_default_gmin_aborts_and_fails(kit, runner):
    corner, pad = kit.corner("typ"), kit.pad("sg13g2_IOPadOut4mA")
    characteriser = Characteriser(kit, runner, runner.build, netlist=kit.path("netlist"))
    deck = characteriser.arc_deck(pad, corner, "c2p", "pad", {})
    slews, loads = pad.grids[("c2p", "pad", "combinational")]
    slew, load = slews[3], loads[3]
    point = benches.arc_point(f"slew={slew} load={load}", ("c2p", "pad"), pad.swing("c2p", corner),
                              pad.swing("pad", corner), benches.Thresholds.from_header(corner.header),
                              slew * corner.header.time_scale(), load * corner.header.capacitance_scale(),
                              benches.Edges("rise", "fall"), FIRST_WINDOW)

    # Run the point and expect a failure that names the deck and the point
    with pytest.raises(SimulationError) as failed:
        runner.run(deck, [point])
    print(f"  {failed.value}")
    assert f"deck {deck.name}" in str(failed.value)
    assert f"point {point.name}" in str(failed.value)
    assert runner.simulated == 0
    assert not list(runner.cache.rglob("*.json"))

    # Check that the run really aborted, so the failure is the abort and not a broken deck
    log = (runner.runs / "worker-0" / f"{deck.name}.out").read_text()
    assert "Timestep too small" in log

    # Judge the same log as if ngspice had exited with 0, as an aborted run can (F6)
    block = log.split("@@point 0", 1)[1]
    with pytest.raises(SimulationError, match="Timestep too small|aborted|ended at") as again:
        spice.judge(point, block, 0, deck.name)
    assert f"deck {deck.name}, point {point.name}" in str(again.value)


def test_failed_measure_of_a_real_run_fails_and_is_not_cached(runner):
    deck = spice.Deck(DECK, (CASES / "rc_buffer.sp").read_text())
    thresholds = benches.Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 1.0)

    # Give an output swing of 2 V to a 1 V bench, so the output crossings are never reached
    point = benches.arc_point("slew=1e-09 load=2e-12", ("in", "out"), (0.0, 1.0), (0.0, 2.0), thresholds,
                              1e-9, 2e-12, benches.Edges("rise", "fall"), 10e-9)
    with pytest.raises(SimulationError) as failed:
        runner.run(deck, [point])
    print(f"  {failed.value}")
    assert f"deck {DECK}, point {point.name}" in str(failed.value)
    assert runner.simulated == 0
    assert not list(runner.cache.rglob("*.json"))


def test_failed_point_is_given_back_by_name_when_asked(runner):
    deck = spice.Deck(DECK, (CASES / "rc_buffer.sp").read_text())
    thresholds = benches.Thresholds(0.5, 0.5, 0.5, 0.5, 0.1, 0.9, 0.1, 0.9, 1.0)
    good = benches.arc_point("good", ("in", "out"), (0.0, 1.0), (0.0, 1.0), thresholds, 1e-9, 2e-12,
                             benches.Edges("rise", "fall"), 10e-9)
    bad = benches.arc_point("bad", ("in", "out"), (0.0, 1.0), (0.0, 2.0), thresholds, 1e-9, 2e-12,
                            benches.Edges("rise", "fall"), 10e-9)
    failed = {}
    found = runner.run(deck, [good, bad], failed=failed)
    print(f"  {failed}")
    assert set(found) == {"good"} and set(failed) == {"bad"}
    assert f"deck {DECK}, point bad" in failed["bad"]
    assert runner.simulated == 1


# Judging a log

def log(*lines):
    return "\n".join(["", *lines, "@@done", ""])


GOOD = ("delay_up            =  1.313659e-09 targ=  1.376159e-09 trig=  6.250000e-11", "last = 3.0000000000e-08")

FAILING = {
    "short of the stop time": (log(GOOD[0], "last = 2.4000000000e-09"), 0, "ended at"),
    "timestep too small": (log("doAnalyses: TRAN:  Timestep too small; time = 2.4e-09, timestep = 2.5e-23", *GOOD),
                           0, "Timestep too small"),
    "aborted": (log("tran simulation(s) aborted", *GOOD), 0, "aborted"),
    "failed measure": (log(" meas tran slew_up trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1 failed!", *GOOD),
                       0, "failed!"),
    "exit code 1": (log(*GOOD), 1, "exited with 1"),
    "missing value": (log(GOOD[1]), 0, "no value for delay_up"),
    "no last time point": (log(GOOD[0]), 0, "no last time point"),
    "log cut before the point ends": ("\n".join(GOOD), 0, "ends before the point"),
}


def test_judge_passes_a_complete_log():
    assert spice.judge(POINT, log(*GOOD), 0, DECK) == {"delay_up": 1.313659e-09}


@pytest.mark.parametrize("case", FAILING)
def test_judge_fails(case):
    text, code, reason = FAILING[case]
    with pytest.raises(SimulationError) as failed:
        spice.judge(POINT, text, code, DECK)
    print(f"  {failed.value}")
    assert f"deck {DECK}, point {POINT.name}" in str(failed.value)
    assert reason in str(failed.value)


@pytest.mark.parametrize("last_row, passes", [("3.0000000e-08 1.0", True), ("2.4000000e-09 0.4", False)])
def test_judge_checks_the_end_of_wrdata(tmp_path, last_row, passes):
    data = tmp_path / "pad.data"
    data.write_text(f"0.0000000e+00 0.0\n1.0000000e-09 0.2\n{last_row}\n")
    point = spice.Point(POINT.name, POINT.lines, POINT.measures, POINT.stop, extra={"wrdata": [str(data)]})
    if passes:
        assert spice.judge(point, log(*GOOD), 0, DECK) == {"delay_up": 1.313659e-09}
        return
    with pytest.raises(SimulationError, match="wrdata") as failed:
        spice.judge(point, log(*GOOD), 0, DECK)
    assert f"deck {DECK}, point {POINT.name}" in str(failed.value)


# Files that ngspice reads

@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "models"
    shutil.copytree(CASES / "models", folder)
    return folder


def names(files, folder):
    return sorted(str(Path(path).relative_to(folder.resolve())) for path in files)


def test_files_read_follows_lib_calls_and_includes(models, tmp_path):
    circuit = f'* title\n.lib "{models}/corner.lib" typ\n.include $MODELS/devices.inc\nR1 a 0 1k\n'
    found = spice.files_read(circuit, "", {"MODELS": str(models)}, tmp_path)
    print(f"  {names(found, models)}")

    # Expect the section headers '.lib typ' and '.lib common' to be read as no file
    assert names(found, models) == ["corner.lib", "devices.inc", "sub/params.inc", "sub/shared.lib"]


def test_files_read_resolves_names_against_the_deck_folder(models, tmp_path):
    found = spice.files_read("* title\n.lib 'models/corner.lib' fast\n", "", {}, tmp_path)
    assert names(found, models) == ["corner.lib", "devices.inc", "sub/params.inc", "sub/shared.lib"]


def test_files_read_finds_sourcepath_and_osdi_files(models, tmp_path):
    (models / "sub" / "device.osdi").write_bytes(b"\x7fELF osdi stand-in")
    spiceinit = "setcs sourcepath = ( $sourcepath $MODELS/sub )\nosdi '$MODELS/sub/device.osdi'\n"
    found = spice.files_read("* title\n.lib shared.lib common\n", spiceinit, {"MODELS": str(models)}, tmp_path)
    assert names(found, models) == ["sub/device.osdi", "sub/shared.lib"]


@pytest.mark.parametrize("missing", ["corner.lib", "devices.inc", "sub/params.inc"])
def test_files_read_fails_on_a_missing_file(models, tmp_path, missing):
    (models / missing).unlink()
    with pytest.raises(SimulationError) as failed:
        spice.files_read(f'* title\n.lib "{models}/corner.lib" typ\n', "", {}, tmp_path)
    print(f"  {failed.value}")
    assert Path(missing).name in str(failed.value)


def test_files_read_of_a_kit_deck(kit, tmp_path):
    corner, pad = kit.corner("typ"), kit.pad("sg13g2_IOPadOut4mA")
    deck = Characteriser(kit, None, tmp_path, netlist=kit.path("netlist")).arc_deck(pad, corner, "c2p", "pad", {})
    found = spice.files_read(deck.circuit, deck.spiceinit, {**os.environ, **deck.environment}, tmp_path)
    models, osdi = kit.path("models"), kit.path("spiceinit").parent / "osdi"
    print(f"  {len(found)} files")
    for path in (kit.path("netlist"), models / "cornerMOShv.lib", models / "cornerMOSlv.lib", models / "cornerDIO.lib",
                 models / "cornerRES.lib", models / "sg13g2_moshv_mod.lib", models / "resistors_mod.lib",
                 osdi / "psp103.osdi"):
        assert path.resolve() in found, path


# Cache key

def key(deck, folder, environment):
    return spice.cache_key(deck, POINT, VERSION, spice.files_read(deck.circuit, deck.spiceinit, environment, folder))


def change_byte(path, old, new, keep_mtime=False):
    before = path.stat()
    text = path.read_text()
    assert text.count(old) == 1 and len(old) == len(new)
    path.write_text(text.replace(old, new))
    # Move the mtime on as a later edit would, because some file systems keep coarse timestamps
    mtime = before.st_mtime_ns if keep_mtime else before.st_mtime_ns + 1_000_000_000
    os.utime(path, ns=(before.st_atime_ns, mtime))


@pytest.fixture
def keyed(models, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    (models / "sub" / "device.osdi").write_bytes(b"\x7fELF osdi stand-in")
    environment = {"MODELS": str(models)}
    spiceinit = "setcs sourcepath = ( $sourcepath $MODELS/sub )\nosdi '$MODELS/sub/device.osdi'\n"
    deck = spice.Deck(DECK, f'* title\n.lib "{models}/corner.lib" typ\nR1 a 0 rtest w=1u l=1u\n', spiceinit,
                      {"PDK": "ihp-sg13g2"})
    return deck, tmp_path, environment


def test_key_repeats(keyed):
    assert key(*keyed) == key(*keyed)


@pytest.mark.parametrize("path, old, new", [("corner.lib", "1.0", "1.1"), ("devices.inc", "100", "101"),
                                            ("sub/params.inc", "1.0", "1.1")])
def test_key_changes_with_one_byte_of_a_model_file(keyed, models, path, old, new):
    before = key(*keyed)
    change_byte(models / path, old, new)
    assert key(*keyed) != before


def test_key_changes_with_one_byte_of_a_nested_file_whose_mtime_is_kept(keyed, models):
    before = key(*keyed)
    change_byte(models / "sub" / "params.inc", "1.0", "1.1", keep_mtime=True)
    assert key(*keyed) != before


def test_key_changes_with_the_spiceinit_text(keyed):
    deck, folder, environment = keyed
    before = key(deck, folder, environment)
    deck.spiceinit += "option klu\n"
    assert key(deck, folder, environment) != before


def test_key_changes_with_an_osdi_binary(keyed, models):
    before = key(*keyed)
    binary = models / "sub" / "device.osdi"
    stat = binary.stat()
    binary.write_bytes(b"\x7fELF osdi stand-In")
    os.utime(binary, ns=(stat.st_atime_ns, stat.st_mtime_ns + 1_000_000_000))
    assert key(*keyed) != before


def test_key_changes_with_a_sourcepath_file(keyed, models):
    deck, folder, environment = keyed
    deck.circuit += ".lib shared.lib common\n"
    before = key(deck, folder, environment)
    change_byte(models / "sub" / "shared.lib", "1.0", "1.1")
    assert key(deck, folder, environment) != before


def test_key_changes_with_pdk_root(keyed, tmp_path, monkeypatch):
    before = key(*keyed)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "other"))
    assert key(*keyed) != before


def test_key_changes_with_pdk(keyed):
    deck, folder, environment = keyed
    before = key(deck, folder, environment)
    deck.environment["PDK"] = "sky130A"
    assert key(deck, folder, environment) != before


# Hung session

def test_hung_session_costs_one_point_and_names_it(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    runner = spice.Runner(tmp_path / "build", jobs=1, session_points=4, guard=5)
    deck = spice.Deck(DECK, f"* {DECK}\n" + (CASES / f"{DECK}.sp").read_text())
    quick = spice.Point("quick", "tran 20p 30n", (), 30e-9)

    # Ask for steps of 1 fs over 1 ms, which cannot end within the guard
    endless = spice.Point("endless", "tran 1f 1m 0 1f", (), 1e-3)
    with pytest.raises(SimulationError) as failed:
        runner.run(deck, [quick, endless])
    print(f"  {failed.value}")
    assert "1 of 2 points" in str(failed.value)
    assert "point endless" in str(failed.value) and "hung past the guard" in str(failed.value)
    assert runner.simulated == 1


# Circuit that does not load

def test_circuit_that_does_not_load_fails_every_point(runner):
    deck = spice.Deck("broken", "* broken\nVin in 0 1\nM1 out in 0 0 nomodel w=1u l=1u\nRload out 0 1k\n")
    points = [spice.Point(f"point {index}", "op\nlet level = v(out)\nprint level", ("level",), analysis="op")
              for index in range(2)]
    with pytest.raises(SimulationError) as failed:
        runner.run(deck, points)
    print(f"  {failed.value}")
    assert "2 of 2 points" in str(failed.value)
    assert runner.simulated == 0
