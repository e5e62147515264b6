# Convergence figures and report

import re

import pytest

from padmodels.errors import PadModelsError
from padmodels.studies import convergence
from padmodels.studies.convergence import Outcome, Results, Setting

PADS = ("padA", "padB")
CORNERS = ("typ", "slow")
POINTS = [(20e-12, 1e-12), (20e-12, 10e-12), (2.5e-9, 1e-12), (2.5e-9, 10e-12)]
KIT_VALUES = {"delay_up": 1.0e-9, "delay_down": 2.0e-9, "slew_up": 0.5e-9, "slew_down": 0.4e-9}


def made_up(kit_fails=(), pads=PADS, corners=CORNERS):
    """Results in which the prepared values lie 2% (delays) and 4% (slews) above the kit's."""
    prepared = {name: value * (1.02 if name.startswith("delay") else 1.04) for name, value in KIT_VALUES.items()}
    outcomes = []
    for recipe in convergence.RECIPES:
        for pad in pads:
            for corner in corners:
                for slew, load in POINTS:
                    if recipe.name == convergence.PREPARED:
                        outcomes.append(Outcome(recipe.name, pad, corner, slew, load, "converged", values=prepared,
                                                seconds=1.0))
                    elif (recipe.name, corner) in kit_fails:
                        outcomes.append(Outcome(recipe.name, pad, corner, slew, load, "failed",
                                                "doAnalyses: TRAN:  Timestep too small", seconds=30.0))
                    else:
                        outcomes.append(Outcome(recipe.name, pad, corner, slew, load, "converged",
                                                values=dict(KIT_VALUES), seconds=2.0))
    settings = [Setting(pad, corner, window=20e-9) for pad in pads for corner in corners]
    return Results(outcomes, settings, pads, corners, convergence.RECIPES, {}, "ngspice-45", 6)


# Figures

def test_difference_and_spread():
    print("  difference and spread on made-up numbers")
    assert convergence.difference(1.1, 1.0) == pytest.approx(0.1)
    assert convergence.difference(0.9, 1.0) == pytest.approx(-0.1)
    median, largest = convergence.spread([0.01, -0.05, 0.02])
    assert median == pytest.approx(0.02)
    assert largest == pytest.approx(-0.05)


@pytest.mark.parametrize("value, reference", [(1.0, 0.0), (1.0, -1.0), (0.0, 1.0), (None, 1.0), (1.0, "1")])
def test_difference_refuses_what_is_no_time(value, reference):
    print(f"  difference of {value!r} against {reference!r}")
    with pytest.raises(PadModelsError):
        convergence.difference(value, reference)


def test_spread_of_nothing_fails():
    with pytest.raises(PadModelsError):
        convergence.spread([])


def test_effect_takes_default_gmin_first():
    print("  effect against kit, default gmin")
    found = convergence.effect(made_up())
    assert set(found) == {(corner, "kit, default gmin") for corner in CORNERS}
    entry = found[("slow", "kit, default gmin")]
    assert entry["points"] == len(PADS) * len(POINTS)
    assert convergence.spread(entry["delay"]) == pytest.approx((0.02, 0.02))
    assert convergence.spread(entry["slew"]) == pytest.approx((0.04, 0.04))


def test_effect_falls_back_to_the_gmin_recipes():
    print("  effect at slow where the default gmin fails")
    found = convergence.effect(made_up(kit_fails={("kit, default gmin", "slow")}))
    assert ("slow", "kit, default gmin") not in found
    assert found[("slow", "kit, gmin=1e-7")]["points"] == len(PADS) * len(POINTS)
    assert ("typ", "kit, default gmin") in found

    found = convergence.effect(made_up(kit_fails={("kit, default gmin", "slow"), ("kit, gmin=1e-7", "slow")}))
    assert ("slow", "kit, gmin=1e-6") in found


def test_effect_skips_an_unsettled_reference_and_splits_by_load():
    print("  effect with an unsettled reference")
    results = made_up()
    for outcome in results.outcomes:
        if outcome.recipe == "kit, default gmin" and outcome.corner == "typ" and outcome.load == 1e-12:
            outcome.unsettled = "level_middle is 3.263 V"
        if outcome.recipe == "kit, gmin=1e-7" and outcome.load == 1e-12:
            outcome.values = {name: value / 1.1 for name, value in KIT_VALUES.items()}
    found = convergence.effect(results)
    assert found[("typ", "kit, default gmin")]["points"] == len(PADS) * 2
    moved = found[("typ", "kit, gmin=1e-7")]
    assert moved["points"] == len(PADS) * 2
    assert moved["largest"] == []
    assert convergence.spread(moved["smallest"])[0] == pytest.approx(1.04 * 1.1 - 1)


def test_kept_recipes_and_failure_lines():
    print("  kept recipes and failure lines")
    assert convergence.kept(made_up(kit_fails={("kit, default gmin", "slow")})) == \
        ["prepared", "kit, gmin=1e-7", "kit, gmin=1e-6"]
    error = ("1 of 1 points of deck sg13g2_IOPadOut4mA.slow.arc failed:\n"
             "  deck sg13g2_IOPadOut4mA.slow.arc, point slew=2.5 load=10.0: doAnalyses: TRAN:  Timestep too small")
    assert convergence.failure_line(error) == "doAnalyses: TRAN:  Timestep too small"
    assert convergence.failure_line("sg13g2_IOPadOut4mA.slow.arc, point slew=2.5 load=10.0: level_end is 1 V") == \
        "level_end is 1 V"


def test_log_reason_names_the_stop():
    print("  reasons read from made-up ngspice logs")
    aborted = ("@@point 0\n Reference value :  6.49228e-08\nNo. of Data Rows : 3277\n"
               "doAnalyses: TRAN:  Timestep too small; time = 6.49241e-08, timestep = 2.5e-23: trouble with node "
               "\"d.x1.xdcndiode.xdcdiode[1].d1#internal\"\n\ntran simulation(s) aborted\nlast = 6.49e-08\n@@done\n"
               "Error: incomplete or empty netlist\n")
    assert convergence.log_reason(aborted).startswith("doAnalyses: TRAN:  Timestep too small; time = 6.49241e-08")
    hung = "@@point 0\n Reference value :  3.1e-08\n Reference value :  3.27e-08\n"
    assert convergence.log_reason(hung) == "last time reported 3.27e-08 s"
    assert convergence.log_reason("@@point 0\nlast = 1e-08\n@@done\nError: incomplete or empty netlist\n") == ""
    second = "@@point 0\nlast = 1e-08\n@@done\n@@point 1\nError: Transient op failed, timestep too small\n@@done\n"
    assert convergence.log_reason(second) == "Error: Transient op failed, timestep too small"


def test_costs_split_by_recipe_and_status():
    timed, untimed = convergence.costs(made_up(kit_fails={("kit, default gmin", "slow")}))
    assert untimed == 0
    assert timed["slow"]["failed"] == [30.0] * len(PADS) * len(POINTS)
    assert set(timed["typ"]) == {"prepared", "kit"}


# Report

def test_report_holds_every_table(tmp_path):
    print("  report from made-up results")
    path = convergence.write_report(made_up(kit_fails={("kit, default gmin", "slow")}), tmp_path / "convergence.md",
                                    "test run")
    text = path.read_text()
    assert "generated by `padmodels convergence`" in text.split("\n")[2]
    assert "| padA | 4/4 | 0/4 |" in text
    assert "Timestep too small" in text
    assert "| slow | kit, gmin=1e-7 | 8 | 2.00% | +2.00% | 4.00% | +4.00% | 4.00% | 4.00% |" in text
    assert "combines the effect of tt=0" not in text
    assert "test run" in text
    assert str(tmp_path) not in text


def test_report_of_missing_results_fails(tmp_path):
    print("  report without results")
    with pytest.raises(PadModelsError):
        convergence.write_report(None, tmp_path / "convergence.md", "test run")
    assert not (tmp_path / "convergence.md").exists()


def test_report_of_a_missing_point_fails(tmp_path):
    print("  report with one point left out")
    results = made_up()
    results.outcomes.pop(5)
    with pytest.raises(PadModelsError, match="3 distinct points"):
        convergence.write_report(results, tmp_path / "convergence.md", "test run")


@pytest.mark.parametrize("garble", ["status", "values", "message", "extra", "run"])
def test_report_of_garbled_results_fails(tmp_path, garble):
    print(f"  report with a garbled {garble}")
    results, run = made_up(kit_fails={("kit, default gmin", "slow")}), "test run"
    if garble == "status":
        results.outcomes[0].status = "maybe"
    elif garble == "values":
        results.outcomes[0].values = {"delay_up": 1e-9}
    elif garble == "message":
        next(outcome for outcome in results.outcomes if outcome.status == "failed").message = ""
    elif garble == "extra":
        results.outcomes.append(Outcome("prepared", "padC", "typ", 1e-12, 1e-12, "converged",
                                        values=dict(KIT_VALUES)))
    else:
        run = ""
    with pytest.raises(PadModelsError):
        convergence.write_report(results, tmp_path / "convergence.md", run)
    assert not (tmp_path / "convergence.md").exists()


# Pads and corners of a run

def test_choose_takes_every_pad_and_corner_by_default():
    print("  no pad or corner named")
    assert convergence.choose(None, convergence.PADS, "pad") == convergence.PADS
    assert convergence.choose([], convergence.CORNERS, "corner") == convergence.CORNERS


@pytest.mark.parametrize("names", [["fast", "typ"], ["typ", "fast"], ["fast", "typ", "fast"]])
def test_choose_keeps_the_order_of_the_corners(names):
    print(f"  corners {names}")
    assert convergence.choose(names, convergence.CORNERS, "corner") == ("typ", "fast")


@pytest.mark.parametrize("kind, names, unknown", [
    ("pad", ["sg13g2_IOPadNoSuch"], "'sg13g2_IOPadNoSuch'"),
    ("pad", ["sg13g2_IOPadInOut30mA", "sg13g2_IOPadNoSuch"], "'sg13g2_IOPadNoSuch'"),
    ("pad", ["sg13g2_IOPadIn"], "'sg13g2_IOPadIn'"),
    ("corner", ["nocorner"], "'nocorner'"),
    ("corner", ["TYP"], "'TYP'"),
    ("corner", [""], "''"),
])
def test_choose_refuses_an_unknown_name(kind, names, unknown):
    print(f"  {kind} names {names}")
    known = convergence.PADS if kind == "pad" else convergence.CORNERS
    with pytest.raises(PadModelsError, match=re.escape(f"unknown {kind} {unknown} (convergence {kind}s: ")):
        convergence.choose(names, known, kind)


def test_choose_refuses_a_bare_string():
    print("  corner given as a string")
    with pytest.raises(PadModelsError, match="list"):
        convergence.choose("typ", convergence.CORNERS, "corner")


@pytest.mark.parametrize("selection", [{"pads": ["sg13g2_IOPadNoSuch"]}, {"corners": ["typ", "nocorner"]}])
def test_measure_refuses_an_unknown_name_before_any_run(tmp_path, selection):
    print(f"  measure with {selection}")
    lines = []
    with pytest.raises(PadModelsError, match="unknown"):
        convergence.measure(tmp_path / "build", 1, lines.append, **selection)
    assert lines == []
    assert not (tmp_path / "build").exists()


# Section of a run on some pads and corners

def test_section_names_its_pads_corners_and_command():
    print("  section of padA at typ")
    results = made_up(pads=("padA",), corners=("typ",))
    results.seconds, results.simulated, results.cached = 125.0, 10, 3
    text = convergence.section_text(results, "test run")
    lines = text.split("\n")
    assert lines[0] == "## Measurement of padA at typ"
    assert "generated by `padmodels convergence` in the run `test run`" in lines[2]
    assert "#### prepared" in lines
    assert "| padA | 4/4 |" in text
    assert 'The recipes that converge at every point of this run are "prepared", "kit, default gmin"' in text
    assert "therefore kept" not in text
    assert '`PADMODELS_RUN="test run" padmodels convergence --pad padA --corner typ -j 6`' in text
    assert "It took 2 minutes." in text
    assert "10 were simulated in this run and 3 were taken from the result cache" in text
    assert "the run covered only padA at typ." in text
    assert "`python -c run`" in convergence.section_text(results, "test run", "python -c run")


def test_full_report_names_no_selection():
    print("  command of a run on every proof pad and corner")
    results = made_up(pads=convergence.PADS, corners=convergence.CORNERS)
    text = convergence.report_text(results, "test run")
    assert '`PADMODELS_RUN="test run" padmodels convergence -j 6`' in text
    assert 'The recipes that converge at every point, and are therefore kept, are "prepared", ' in text
    assert "the run covered only" not in text


def test_add_section_appends_then_replaces_in_place(tmp_path):
    print("  section added to a report, then replaced")
    path = convergence.write_report(made_up(), tmp_path / "convergence.md", "first run")
    report = path.read_text()
    path.write_text(report + "\n## After the run\n\nNotes.\n")
    convergence.add_section(made_up(pads=("padA",), corners=("typ",)), path, "second run")
    text = path.read_text()
    assert text.startswith(report)
    assert text.index("## After the run") < text.index("## Measurement of padA at typ")
    assert "`second run`" in text

    # Rerun the same pads and corners with a section after it
    path.write_text(text + "\n## Later\n\nMore notes.\n")
    results = made_up(kit_fails={("kit, default gmin", "typ")}, pads=("padA",), corners=("typ",))
    convergence.add_section(results, path, "third run")
    text = path.read_text()
    assert text.count("## Measurement of padA at typ") == 1
    assert "`second run`" not in text
    assert "`third run`" in text
    assert text.index("## Measurement of padA at typ") < text.index("## Later") < text.index("More notes.")
    assert "\n\n## Later" in text
    assert text.startswith(report)
    assert text.endswith("More notes.\n")


def test_add_section_without_a_report_fails(tmp_path):
    print("  section added to a missing report")
    with pytest.raises(PadModelsError, match="no report"):
        convergence.add_section(made_up(pads=("padA",)), tmp_path / "convergence.md", "test run")
    assert not (tmp_path / "convergence.md").exists()


@pytest.mark.parametrize("garble", ["report", "results", "run"])
def test_add_section_to_garbled_input_fails(tmp_path, garble):
    print(f"  section with a garbled {garble}")
    path = tmp_path / "convergence.md"
    path.write_text("Convergence notes without a title\n" if garble == "report" else "# Convergence\n\nText.\n")
    before = path.read_text()
    results, run = made_up(pads=("padA",)), "test run"
    if garble == "results":
        results.outcomes[0].status = "maybe"
    elif garble == "run":
        run = ""
    with pytest.raises(PadModelsError):
        convergence.add_section(results, path, run)
    assert path.read_text() == before
