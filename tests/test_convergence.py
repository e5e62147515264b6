# Convergence figures and report

import pytest

from padmodels import convergence
from padmodels.convergence import Outcome, Results, Setting
from padmodels.errors import PadModelsError

PADS = ("padA", "padB")
CORNERS = ("typ", "slow")
POINTS = [(20e-12, 1e-12), (20e-12, 10e-12), (2.5e-9, 1e-12), (2.5e-9, 10e-12)]
KIT_VALUES = {"delay_up": 1.0e-9, "delay_down": 2.0e-9, "slew_up": 0.5e-9, "slew_down": 0.4e-9}


def made_up(kit_fails=()):
    """Results in which the prepared values lie 2% (delays) and 4% (slews) above the kit's."""
    prepared = {name: value * (1.02 if name.startswith("delay") else 1.04) for name, value in KIT_VALUES.items()}
    outcomes = []
    for recipe in convergence.RECIPES:
        for pad in PADS:
            for corner in CORNERS:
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
    settings = [Setting(pad, corner, window=20e-9) for pad in PADS for corner in CORNERS]
    return Results(outcomes, settings, PADS, CORNERS, convergence.RECIPES, {}, "ngspice-45", 6)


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
