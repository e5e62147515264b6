# Session sharing report and checks

from types import SimpleNamespace

import pytest

from padmodels.checks.agreement import AgreementError
from padmodels.errors import SimulationError
from padmodels.studies.smoke import ARMS, QUANTITIES, check_simulated, summarise, write_session_report

PS = 1e-12
SHARED, SINGLE = (arm for arm, _ in ARMS)


def made_up(shift=0.2 * PS, seconds=None):
    points = [{"name": f"slew=0.1 load={load:g}p", "load": load * PS, "stop": 21e-9} for load in (1, 2.5, 5)]
    base = {"cell_rise": 1.2e-9, "cell_fall": 1.4e-9, "rise_transition": 0.9e-9, "fall_transition": 1.1e-9}
    values = {SHARED: {}, SINGLE: {}}
    for index, point in enumerate(points, 1):
        values[SHARED][point["name"]] = {name: value * index for name, value in base.items()}
        values[SINGLE][point["name"]] = {name: value * index for name, value in base.items()}

    # Move one entry of the second arm so that the largest difference is known
    values[SINGLE][points[2]["name"]]["cell_fall"] += shift
    seconds = seconds or {SHARED: 40.0, SINGLE: 70.0}
    return summarise("tt", 0.1e-9, points, seconds, values)


def test_report_names_the_run_and_the_ratio(tmp_path):
    found = made_up()
    path = write_session_report(found, tmp_path / "session_sharing.md", "session sharing test", "python -m x")
    text = path.read_text()
    head = "\n".join(text.split("\n")[:3])
    print(f"  head of the report:\n{head}")
    assert "python -m padmodels.studies.smoke --sessions" in head
    assert "session sharing test" in head

    # Put one process a point over one session, 70 s over 40 s
    print(f"  ratio {found['ratio']:.2f}")
    assert found["ratio"] == pytest.approx(1.75)
    assert "is 1.75." in text and "0.57" not in text
    assert f"| {SHARED} | 1 | 40.0 s |" in text
    assert f"| {SINGLE} | 3 | 70.0 s |" in text


def test_report_lists_every_entry_and_the_largest_difference(tmp_path):
    found = made_up()
    text = write_session_report(found, tmp_path / "session_sharing.md", "run", "python -m x").read_text()
    rows = [line for line in text.split("\n") if line.startswith("| ") and " pF | " in line]
    print(f"  {len(rows)} entry rows; largest difference row: {found['worst']}")
    assert len(rows) == 3 * len(QUANTITIES)
    assert found["worst"][0] == ("slew=0.1 load=5p", "cell_fall")
    assert "0.2000 ps" in text and "at cell_fall with 5 pF" in text


def test_arms_that_disagree_fail():
    print("  a 5 ps difference on a 4.2 ns delay is past 0.5 ps and 0.1%")
    with pytest.raises(AgreementError) as failed:
        made_up(shift=5 * PS)
    print(f"  {failed.value}")


@pytest.mark.parametrize("simulated", [0, 2, 4])
def test_arm_with_a_wrong_simulated_count_fails(simulated):
    runner = SimpleNamespace(simulated=simulated)
    with pytest.raises(SimulationError) as failed:
        check_simulated(runner, 3, "arm under test")
    print(f"  {simulated} simulated: {failed.value}")


def test_arm_with_every_point_simulated_passes():
    print("  3 of 3 simulated")
    check_simulated(SimpleNamespace(simulated=3), 3, "arm under test")


def test_report_of_identical_arms_says_so(tmp_path):
    found = made_up(shift=0.0)
    text = write_session_report(found, tmp_path / "session_sharing.md", "run", "python -m x").read_text()
    closing = text.rstrip().split("\n")[-1]
    print(f"  {closing}")
    assert "same value for every entry" in closing
