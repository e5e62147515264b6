# Resistor section study: entries, comparison and report

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from padmodels import kits
from padmodels.studies import resistor_corner
from padmodels.studies.resistor_corner import ResistorCornerError
from padmodels.tables import ArcTables, TableError

SLEWS = [0.1, 1.0]
LOADS = [2.0, 8.0]
SCALES = (1e-9, 1e-12)


def arc(related="c2p", kind="combinational", value=0.5):
    rows = [[value, value * 2], [value * 3, value * 4]]
    return ArcTables(related, "pad" if related != "pad" else "p2c", kind, "positive_unate", list(SLEWS), list(LOADS),
                     {name: [list(row) for row in rows] for name in resistor_corner.KINDS})


def result(arcs=None, capacitance=None, corner="slow"):
    pad = SimpleNamespace(name="sg13g2_IOPadInOut30mA", port=lambda role: "pad" if role == "pad" else None)
    return SimpleNamespace(pad=pad, corner=SimpleNamespace(name=corner),
                           arcs=[arc()] if arcs is None else arcs,
                           capacitance={"c2p": {"rise_capacitance": 0.004, "fall_capacitance": 0.005,
                                                "capacitance": 0.0045}} if capacitance is None else capacitance)


def key(group="combinational delay", label="c2p to pad combinational cell_rise slew=0.1 load=2.0", corner="slow"):
    return (corner, "sg13g2_IOPadInOut30mA", group, label)


# Arc classes

@pytest.mark.parametrize("related, kind, expected", [
    ("c2p", "combinational", "combinational"), ("c2p_en", "three_state_enable", "enable"),
    ("c2p_en", "three_state_disable_rise", "disable"), ("pad", "combinational", "receive")])
def test_arc_class_of_each_arc(related, kind, expected):
    assert resistor_corner.arc_class(arc(related, kind), "pad") == expected


def test_arc_class_of_an_unknown_timing_type_fails():
    with pytest.raises(ResistorCornerError, match="setup_rising"):
        resistor_corner.arc_class(arc("c2p", "setup_rising"), "pad")


# Entries of a result

def test_entries_take_every_table_entry_and_the_rise_and_fall_capacitance_in_seconds_and_farads():
    found = resistor_corner.entries(result(), *SCALES)
    print(f"  {len(found)} entries")
    assert len(found) == 4 * 4 + 2
    assert found[key()] == pytest.approx(0.5e-9)
    assert found[key("combinational slew", "c2p to pad combinational fall_transition slew=1.0 load=8.0")] == pytest.approx(2e-9)
    assert found[key("pin capacitance", "c2p rise_capacitance")] == pytest.approx(4e-15)
    assert not any("c2p capacitance" == name[3] for name in found)


def test_entries_of_a_receive_arc_carry_its_class():
    found = resistor_corner.entries(result([arc("pad")]), *SCALES)
    assert key("receive delay", "pad to p2c combinational cell_rise slew=0.1 load=2.0") in found


def test_entries_of_a_table_that_does_not_fit_its_index_fail():
    short = arc()
    short.tables["cell_fall"] = [[0.5, 1.0]]
    with pytest.raises(TableError, match="1 rows for 2 index_1 entries"):
        resistor_corner.entries(result([short]), *SCALES)


def test_entries_of_a_pin_without_its_fall_capacitance_fail():
    with pytest.raises(ResistorCornerError, match="no fall_capacitance"):
        resistor_corner.entries(result(capacitance={"c2p": {"rise_capacitance": 0.004}}), *SCALES)


def test_entries_of_an_arc_without_tables_fail():
    bare = arc()
    bare.tables = {}
    with pytest.raises(ResistorCornerError, match="has no table"):
        resistor_corner.entries(result([bare]), *SCALES)


# Comparison of two arms

def test_compare_gives_the_move_as_a_share_of_the_reference():
    rows = resistor_corner.compare({key(): 100e-12}, {key(): 103e-12})
    _, one, other, difference, share = rows[0]
    print(f"  {one:.3g} s against {other:.3g} s: {share:+.2%}")
    assert difference == pytest.approx(3e-12)
    assert share == pytest.approx(0.03)


def test_compare_admits_a_negative_delay_and_divides_by_its_size():
    rows = resistor_corner.compare({key("receive delay"): -40e-12}, {key("receive delay"): -42e-12})
    assert rows[0][4] == pytest.approx(-0.05)


@pytest.mark.parametrize("reference, candidate, match", [
    ({key(): 1e-10}, {key(label="other"): 1e-10}, "one arm only"),
    ({key(): 1e-10}, {}, "one arm only"),
    ({}, {}, "gave no entries"),
    ({key(): 0.0}, {key(): 1e-10}, "not a non-zero number"),
    ({key(): 1e-10}, {key(): math.nan}, "not a non-zero number"),
    ({key(): "1e-10"}, {key(): 1e-10}, "not a non-zero number"),
    ({key("combinational slew"): -1e-10}, {key("combinational slew"): 1e-10}, "not a positive number"),
    ({key("pin capacitance"): 4e-15}, {key("pin capacitance"): True}, "not a positive number"),
    ({key("resistance"): 1.0}, {key("resistance"): 1.0}, "belongs to no group"),
])
def test_compare_of_a_missing_or_garbled_entry_fails(reference, candidate, match):
    with pytest.raises(ResistorCornerError, match=match):
        resistor_corner.compare(reference, candidate)


# Bound of a move

@pytest.mark.parametrize("group, reference, candidate, past", [
    ("combinational delay", 105.01e-12, 100e-12, True),
    ("combinational delay", 104.99e-12, 100e-12, False),
    ("receive slew", 22.01e-12, 20e-12, True),
    ("receive slew", 21.99e-12, 20e-12, False),
    ("pin capacitance", 4.2004e-15, 4e-15, True),
    ("pin capacitance", 4.1996e-15, 4e-15, False),
])
def test_bound_ratio_just_either_side_of_the_bound(group, reference, candidate, past):
    rows = resistor_corner.compare({key(group): reference}, {key(group): candidate})
    ratio = resistor_corner.bound_ratio(rows[0])
    (*_, largest, count), = resistor_corner.summary(rows, lambda name: name[2]).values()
    print(f"  {group}: {reference:.6g} against {candidate:.6g}: ratio {ratio:.4f}")
    assert (ratio > 1) is past
    assert largest == ratio
    assert count == int(past)


# Median and largest moves

@pytest.mark.parametrize("first, second", [((100e-12, 96e-12), (1000e-12, 1010e-12)),
                                           ((1000e-12, 1010e-12), (100e-12, 96e-12))])
def test_summary_takes_the_largest_share_and_the_largest_difference_in_either_order(first, second):
    reference = {key(label="a"): first[0], key(label="b"): second[0]}
    candidate = {key(label="a"): first[1], key(label="b"): second[1]}
    rows = resistor_corner.compare(reference, candidate)
    (count, median, by_share, by_time, ratio, past), = resistor_corner.summary(rows, lambda name: name[2]).values()
    print(f"  median {median:+.2%}, largest share {by_share[4]:+.2%}, largest difference {by_time[3]:+.3g} s")
    assert count == 2
    assert median == pytest.approx((-0.04 + 0.01) / 2)
    assert by_share[4] == pytest.approx(-0.04)
    assert by_time[3] == pytest.approx(10e-12)
    assert ratio == pytest.approx(4e-12 / 4.8e-12)
    assert past == 0


@pytest.mark.parametrize("first, second", [((100e-12, 103e-12), (20e-12, 21.5e-12)),
                                           ((20e-12, 21.5e-12), (100e-12, 103e-12))])
def test_largest_takes_the_largest_bound_ratio_of_each_corner_in_either_order(first, second):
    reference = {key(label="a"): first[0], key(label="b"): second[0], key(corner="fast"): 50e-12}
    candidate = {key(label="a"): first[1], key(label="b"): second[1], key(corner="fast"): 50.5e-12}
    found = resistor_corner.largest(resistor_corner.compare(reference, candidate))
    print("  " + ", ".join(f"{row[0][0]} {row[0][3]} {resistor_corner.bound_ratio(row):.3f}" for row in found))
    assert [(row[0][0], row[1]) for row in found] == [("slow", 20e-12), ("fast", 50e-12)]


def test_summary_of_no_rows_fails():
    with pytest.raises(ResistorCornerError, match="no rows"):
        resistor_corner.summary([], lambda name: name[2])


# Pairing of arms and the report

def arms(reference, candidate, corner="slow"):
    sections = {"mos": "mos_ss", "dio": "dio_ss"}
    return [dict(corner=corner, sections={**sections, "res": section}, seconds=60.0, simulated=100, cached=5,
                 entries=found)
            for section, found in (("res_typ", reference), (resistor_corner.CANDIDATES[corner], candidate))]


def test_pair_rows_of_a_corner_without_its_candidate_arm_fails():
    with pytest.raises(ResistorCornerError, match="lacks the res_typ or the res_wcs arm"):
        resistor_corner.pair_rows(arms({key(): 1e-10}, {key(): 1e-10})[:1])


def test_report_names_the_run_the_command_and_the_sections():
    pair = arms({key(): 100e-12, key("pin capacitance", "c2p rise_capacitance"): 4e-15},
                {key(): 106e-12, key("pin capacitance", "c2p rise_capacitance"): 4.1e-15})
    text = resistor_corner.report_text(resistor_corner.pair_rows(pair), pair, 4, "resistor corner test",
                                       "python -m padmodels.studies.resistor_corner -j 4")
    print(text)
    assert "`python -m padmodels.studies.resistor_corner -j 4` in the run \"resistor corner test\"" in text
    assert "| slow | mos_ss | dio_ss | res_wcs | 60 | 100 | 5 |" in text
    assert "| slow | combinational delay | 1 | +6.00% | +6.00% | +6.00 ps | 1.132 | 1 |" in text
    assert "| slow | pin capacitance | 1 | +2.50% | +2.50% | +0.100 fF | 0.488 | 0 |" in text
    assert "| slow | sg13g2_IOPadInOut30mA | c2p to pad combinational cell_rise slew=0.1 load=2.0 | 100.00 ps | " \
           "106.00 ps | 1.132 |" in text


def test_with_resistor_leaves_the_kit_corner_as_it_was():
    corner = kits.Corner("fast", "ff", Path("fast.lib"), {"mos": "mos_ff", "res": "res_typ"}, None)
    changed = resistor_corner.with_resistor(corner, "res_bcs")
    assert changed.sections == {"mos": "mos_ff", "res": "res_bcs"}
    assert corner.sections["res"] == "res_typ"
