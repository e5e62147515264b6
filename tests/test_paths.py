# Timed paths of the pad ring

import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from padmodels.characterise import Characteriser
from padmodels.checks import paths
from padmodels.checks.paths import PathError, Result

from conftest import CASES

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "designs" / "pad_ring"
FOLDER = CASES / "ring"
LIBRARIES = sorted((ROOT / "models" / "lib" / "typ").glob("*.lib")) + [ROOT / "models/ring/lib/typ/sg13g2_IOPadIn.lib"]
SIGNOFF = ROOT / "signoff" / "sg13g2_io.toml"

GARBLED_PATHS = ["no_transition", "zero_transition", "bool_transition", "unknown_key", "missing_held", "bad_edge",
                 "edge_twice", "no_edge", "edges_word", "bad_enable", "held_level", "held_bool", "held_float",
                 "gated_word", "through_word", "bad_name", "port_number", "no_path", "name_twice", "unreadable"]

# End pin of each path in volts before the first edge, between the edges and at the end
LEVELS = {"in_a_to_out16": {"level_start": 0.0, "level_middle": 3.3, "level_end": 0.0},
          "in_en_to_tri4_high": {"level_start": 0.0, "level_end": 3.3},
          "in_en_to_tri4_low": {"level_start": 3.3, "level_end": 0.0},
          "in_b_loopback_io30_to_out4": {"level_start": 0.0, "level_middle": 3.3, "level_end": 0.0},
          "in_a_xor_to_outx": {"level_start": 0.0, "level_middle": 3.3, "level_end": 0.0}}
SWING = 3.3


def result(error_pct, edge="rise", gated=True, name="path", spice=2e-9):
    return Result(name, "lumped_1pf", edge, gated, spice * (1 + error_pct / 100), spice, total=spice)


# Worst path

def test_worst_takes_larger_error_in_both_orders():
    small, large = result(3.0, name="small"), result(7.0, name="large")
    assert paths.worst([small, large], "rise").path == "large"
    assert paths.worst([large, small], "rise").path == "large"


def test_worst_compares_magnitudes():
    positive, negative = result(5.0, name="positive"), result(-8.0, name="negative")
    assert paths.worst([positive, negative], "rise").path == "negative"
    assert paths.worst([negative, positive], "rise").path == "negative"
    positive, negative = result(8.0, name="positive"), result(-5.0, name="negative")
    assert paths.worst([positive, negative], "rise").path == "positive"
    assert paths.worst([negative, positive], "rise").path == "positive"


def test_worst_keeps_first_of_equal():
    first, second = result(-4.0, name="first"), result(4.0, name="second")
    assert paths.worst([first, second], "rise").path == "first"
    assert paths.worst([second, first], "rise").path == "second"


def test_worst_ignores_ungated_and_other_edge():
    gated = result(2.0, name="gated")
    found = [result(50.0, gated=False, name="ungated"), gated, result(-30.0, edge="fall", name="falling")]
    assert paths.worst(found, "rise").path == "gated"
    assert paths.worst(found, "fall").path == "falling"


def test_worst_without_gated_result_fails():
    with pytest.raises(PathError, match="no gated path has a rise edge"):
        paths.worst([result(1.0, gated=False), result(1.0, edge="fall")], "rise")
    with pytest.raises(PathError, match="no gated path"):
        paths.worst([], "fall")


# Figures

def test_figure_just_past_bound():
    past = result(10.00001)
    printed = paths.figure(abs(past.error_pct))
    print(f"error {past.error_pct:.7f}% prints {printed}")
    assert float(printed) > paths.BOUND_PCT
    assert float(paths.figure(abs(result(-10.00001).error_pct))) > paths.BOUND_PCT
    assert paths.figure(-10.00001) == "-10.0001"


def test_figure_inside_bound():
    inside = result(9.99)
    printed = paths.figure(abs(inside.error_pct))
    print(f"error {inside.error_pct:.7f}% prints {printed}")
    assert float(printed) < paths.BOUND_PCT
    assert float(printed) == pytest.approx(9.99, abs=2e-4)


@pytest.mark.parametrize("spice", [0.0, -1e-9, math.nan, math.inf])
def test_percent_of_unusable_ngspice_delay_fails(spice):
    with pytest.raises(PathError, match="can't be judged"):
        paths.percent(1e-9, spice)


def test_percent_of_unusable_sta_delay_fails():
    with pytest.raises(PathError, match="can't be judged"):
        paths.percent(math.nan, 1e-9)
    assert paths.percent(1.1e-9, 1e-9) == pytest.approx(10.0)


# Path descriptions

def test_real_paths():
    transition, specs = paths.read_paths(DESIGN / "paths.toml")
    print(f"paths: {', '.join(spec.name for spec in specs)} at {transition} ns")
    assert transition == 0.5
    assert [spec.name for spec in specs] == list(LEVELS)
    by_name = {spec.name: spec for spec in specs}
    assert by_name["in_en_to_tri4_high"].enable == "rise" and by_name["in_en_to_tri4_high"].edges == ("rise",)
    assert by_name["in_b_loopback_io30_to_out4"].through == ("pad_io30/pad",)
    assert by_name["in_a_xor_to_outx"].gated is False
    assert by_name["in_a_to_out16"].held == {"in_b": 0, "in_en": 0, "in_dir": 1}


def test_paths_just_inside_limits():
    transition, specs = paths.read_paths(FOLDER / "paths_thin_transition.toml")
    assert transition == 1e-9 and specs[0].edges == ("fall",) and specs[0].through == ("pad_out16/c2p",)


@pytest.mark.parametrize("name", GARBLED_PATHS)
def test_garbled_paths_fail(name):
    with pytest.raises(PathError) as caught:
        paths.read_paths(FOLDER / f"paths_{name}.toml")
    print(f"paths {name}: {caught.value}")


# Ring with the committed libraries

@pytest.fixture(scope="module")
def pad_netlist(kit, tmp_path_factory):
    return Characteriser(kit, None, tmp_path_factory.mktemp("build"), kit.data["kit"]["options"]).netlist()


def ring_paths(kit, folder, pad_netlist, runner=None, design=DESIGN):
    return paths.RingPaths(kit, kit.corner("typ"), folder, runner, LIBRARIES, kit.path_of("cells", "liberty", "typ"),
                           None, pad_netlist, kit.data["kit"]["options"], design_folder=design, progress=print)


@pytest.mark.parametrize("name", ["held_short", "held_start", "held_output", "unknown_port"])
def test_map_with_unfit_path_fails(kit, tmp_path, pad_netlist, name):
    design = tmp_path / "pad_ring"
    shutil.copytree(DESIGN, design)
    shutil.copyfile(FOLDER / f"ring_paths_{name}.toml", design / "paths.toml")
    timed = ring_paths(kit, tmp_path / "ring", pad_netlist, design=design)
    with pytest.raises(PathError) as caught:
        timed.map()
    print(f"ring path {name}: {caught.value}")


class StandIn:
    """Runner that answers each point with settled levels and rising crossing times, changed by change."""

    def __init__(self, change=None):
        self.change = change
        self.points = []

    def run(self, deck, points):
        found = {}
        for point in points:
            self.points.append(point.name)
            name = point.name.split()[0]
            values = {measure: 1e-9 + 1e-10 * int(measure.rsplit("_", 1)[1]) for measure in point.measures
                      if measure.startswith("cross_")}
            values.update(LEVELS[name])
            if self.change:
                self.change(name, values)
            found[point.name] = values
        return found


def run_ring(kit, folder, pad_netlist, change=None):
    runner = StandIn(change)
    timed = ring_paths(kit, folder, pad_netlist, runner)
    timed.map()
    case = next(case for case in timed.cases if case.name == "lumped_1pf")
    return timed.run(cases=[case]), runner


def test_run_with_stand_in(kit, tmp_path, pad_netlist):
    (results, annotations), runner = run_ring(kit, tmp_path, pad_netlist)
    print(f"stand-in run: {len(runner.points)} points, {len(results)} results")
    assert sorted(runner.points) == sorted(f"{name} lumped_1pf" for name in LEVELS)
    assert sorted((found.path, found.edge) for found in results) == sorted(
        [(name, edge) for name in LEVELS for edge in ("rise", "fall") if "tri4" not in name]
        + [("in_en_to_tri4_high", "rise"), ("in_en_to_tri4_low", "fall")])
    for found in results:
        assert found.spice == pytest.approx(1e-10 * (len(found.stages) - 1))
        assert found.sta > 0 and found.arnoldi is None and found.gated == (found.path != "in_a_xor_to_outx")
    assert annotations["lumped_1pf"][0][2] == []


@pytest.mark.parametrize("level,share", [("level_end", 0.0099), ("level_start", -0.0099), ("level_middle", -0.0099)])
def test_run_settle_just_inside(kit, tmp_path, pad_netlist, level, share):
    def nudge(name, values):
        if name == "in_a_to_out16":
            values[level] += share * SWING

    (results, _), _ = run_ring(kit, tmp_path, pad_netlist, nudge)
    assert len(results) == 8


@pytest.mark.parametrize("level,share", [("level_end", 0.0101), ("level_end", -0.0101), ("level_middle", -0.0101),
                                         ("level_middle", 0.5)])
def test_run_unsettled_end_fails(kit, tmp_path, pad_netlist, level, share):
    def nudge(name, values):
        if name == "in_a_to_out16":
            values[level] += share * SWING

    with pytest.raises(PathError, match="did not settle") as caught:
        run_ring(kit, tmp_path, pad_netlist, nudge)
    print(f"{level} off by {share:.2%} of the swing: {caught.value}")


def test_run_enable_path_unsettled_fails(kit, tmp_path, pad_netlist):
    def nudge(name, values):
        if name == "in_en_to_tri4_low":
            values["level_start"] = 0.0

    with pytest.raises(PathError, match="did not settle"):
        run_ring(kit, tmp_path, pad_netlist, nudge)


@pytest.mark.parametrize("measure", ["cross_rise_1", "level_middle", "level_end"])
def test_run_missing_measure_fails(kit, tmp_path, pad_netlist, measure):
    def drop(name, values):
        if name == "in_b_loopback_io30_to_out4":
            del values[measure]

    with pytest.raises(PathError, match=f"gave no value for {measure}") as caught:
        run_ring(kit, tmp_path, pad_netlist, drop)
    print(f"without {measure}: {caught.value}")


def test_run_measure_not_a_number_fails(kit, tmp_path, pad_netlist):
    def spoil(name, values):
        if name == "in_a_to_out16":
            values["cross_fall_0"] = math.nan

    with pytest.raises(PathError, match="gave no value for cross_fall_0"):
        run_ring(kit, tmp_path, pad_netlist, spoil)


# Signoff rows and printed figures

def test_signoff_rows_name_printed_figures(kit, tmp_path, monkeypatch, capsys):
    rows = tomllib.loads(SIGNOFF.read_text())
    bench = [bench for bench in rows["bench"] if bench["name"] == "timed_paths"]
    specs = {spec["name"]: spec for spec in rows["spec"] if spec["figure"].startswith("timed_paths.")}
    assert len(bench) == 1 and re.search(r"-m padmodels paths\b", bench[0]["command"])
    assert {name: (spec["figure"], spec["max"]) for name, spec in specs.items()} == {
        "timed_paths_rise": ("timed_paths.rise_error_pct", 10),
        "timed_paths_fall": ("timed_paths.fall_error_pct", 10),
        "timed_paths_sdf": ("timed_paths.unannotated_arcs", 0)}

    # Run the command on made-up results, one rise path just past the bound
    made_up = [result(-10.00001, name="in_a_to_out16"), result(3.0, name="in_b_loopback_io30_to_out4"),
               result(40.0, gated=False, name="in_a_xor_to_outx"), result(9.99, edge="fall", name="in_a_to_out16")]

    def run(self, cases=None, total=None):
        return made_up, {"lumped_1pf": ((40, 40, []), tmp_path / "ring.sdf")}

    monkeypatch.setattr(paths.RingPaths, "run", run)
    monkeypatch.chdir(ROOT)
    code = paths.main(["--corner", "typ", "--build", str(tmp_path), "--lib", str(ROOT / "models/lib/{corner}"),
                       "--lib", str(ROOT / "models/ring/lib/{corner}"), "-j", "1"])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print("\n".join(line for line in printed.split("\n") if " = " in line))
    assert code == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", printed, re.M))
    assert set(figures) == {spec["figure"].split(".", 1)[1] for spec in specs.values()}
    assert figures["unannotated_arcs"] == "0"
    assert float(figures["rise_error_pct"]) > specs["timed_paths_rise"]["max"]
    assert float(figures["fall_error_pct"]) <= specs["timed_paths_fall"]["max"]
