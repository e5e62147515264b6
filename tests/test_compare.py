# Kit comparison

import dataclasses

import pytest

from padmodels import cli, kitlib, liberty
from padmodels.characterise import Result
from padmodels.checks import compare
from padmodels.checks.compare import ComparisonError, Entry
from padmodels.errors import KitError
from padmodels.tables import ArcTables

from conftest import CASES

FOLDER = CASES / "compare"
PAD = "sg13g2_IOPadOut4mA"
# Off the kit's grid in both axes, one point in the last load interval
SLEWS = [0.05, 1.9]
LOADS = [1.5, 8.5]
# Made-up project values in ns, rise and fall far apart so that a swap shows
PROJECT = {"cell_rise": [[1.0, 2.0], [1.5, 2.5]], "cell_fall": [[3.0, 4.0], [3.5, 4.5]],
           "rise_transition": [[0.2, 0.9], [0.3, 1.0]], "fall_transition": [[0.4, 1.1], [0.5, 1.2]]}


def write_library(kit, folder, slews=SLEWS, loads=LOADS, project=PROJECT, corner_name="typ"):
    corner, pad = kit.corner(corner_name), kit.pad(PAD)
    arc = ArcTables("c2p", "pad", "combinational", "positive_unate", list(slews), list(loads),
                    {name: [list(row) for row in rows] for name, rows in project.items()})
    result = Result(pad, corner, [arc], {}, {"pad": "c2p"}, 5e-9, 4, 1.0)
    return liberty.write(result, folder / corner_name / f"{PAD}.lib", "test run", ["made-up tables for a test"])


def kit_table(kit, kind, corner_name="typ"):
    """The kit's table of the c2p to pad arc, read with the plain Liberty parser."""
    path, library = kit.library(corner_name)
    pin = library.first("cell", PAD).first("pin", "pad")
    timing = next(timing for timing in pin.all("timing") if timing.attributes.get("related_pin") == "c2p")
    table = timing.first(kind)
    template = library.first("lu_table_template", table.name)
    first = kitlib.numbers((table.values("index_1") or template.values("index_1"))[0][0])
    second = kitlib.numbers((table.values("index_2") or template.values("index_2"))[0][0])
    return first, second, [kitlib.numbers(row) for row in table.values("values")[0]]


def by_hand(slew, load, first, second, values):
    """Bilinear value written out from the four neighbours."""
    i = max(number for number, value in enumerate(first[:-1]) if value <= slew)
    j = max(number for number, value in enumerate(second[:-1]) if value <= load)
    wx = (slew - first[i]) / (first[i + 1] - first[i])
    wy = (load - second[j]) / (second[j + 1] - second[j])
    return (values[i][j] * (1 - wx) * (1 - wy) + values[i][j + 1] * (1 - wx) * wy
            + values[i + 1][j] * wx * (1 - wy) + values[i + 1][j + 1] * wx * wy)


def test_one_entry_against_a_hand_interpolated_kit_value(kit, tmp_path):
    written = write_library(kit, tmp_path)
    kit_path, _ = kit.library("typ")
    entries = compare.compare_library("typ", written, kit_path)
    print(f"compare: {len(entries)} entries against the kit's typ library")
    assert len(entries) == 16
    for kind, project in (("cell_rise", 1.0), ("cell_fall", 3.0)):
        expected_kit = by_hand(0.05, 1.5, *kit_table(kit, kind))
        entry = next(entry for entry in entries if entry.table == kind and entry.slew == pytest.approx(0.05e-9)
                     and entry.load == pytest.approx(1.5e-12))
        assert entry.kit == pytest.approx(expected_kit * 1e-9, rel=1e-9)
        assert entry.project == pytest.approx(project * 1e-9, rel=1e-9)
        assert entry.error == pytest.approx((project - expected_kit) / expected_kit, rel=1e-9)
        assert entry.arc_class == "combinational_delay"

    # Check that rise and fall of the kit differ enough for a swap to show
    rise, fall = by_hand(0.05, 1.5, *kit_table(kit, "cell_rise")), by_hand(0.05, 1.5, *kit_table(kit, "cell_fall"))
    assert abs(rise - fall) / fall > 0.05


def test_last_interval_entry(kit, tmp_path):
    written = write_library(kit, tmp_path)
    kit_path, _ = kit.library("typ")
    entries = compare.compare_library("typ", written, kit_path)
    entry = next(entry for entry in entries if entry.table == "fall_transition" and entry.slew == pytest.approx(1.9e-9)
                 and entry.load == pytest.approx(8.5e-12))
    assert entry.kit == pytest.approx(by_hand(1.9, 8.5, *kit_table(kit, "fall_transition")) * 1e-9, rel=1e-9)
    assert entry.arc_class == "combinational_slew"


def test_points_outside_the_kit_range_are_left_out(kit, tmp_path):
    written = write_library(kit, tmp_path, loads=[1.5, 40.0],
                            project={name: [[1.0, 2.0], [1.5, 2.5]] for name in PROJECT})
    kit_path, _ = kit.library("typ")
    entries = compare.compare_library("typ", written, kit_path)
    assert len(entries) == 8
    assert all(entry.load == pytest.approx(1.5e-12) for entry in entries)


def test_pad_with_no_compared_table_fails(kit, tmp_path):
    written = write_library(kit, tmp_path, loads=[30.0, 40.0])
    kit_path, _ = kit.library("typ")
    with pytest.raises(ComparisonError, match=f"no table of {PAD} has a twin"):
        compare.compare_library("typ", written, kit_path)


def test_missing_kit_file_fails(kit, tmp_path):
    written = write_library(kit, tmp_path)
    with pytest.raises(KitError, match="not found"):
        compare.compare_library("typ", written, tmp_path / "nokit.lib")


def test_missing_kit_cell_fails(kit, tmp_path):
    written = write_library(kit, tmp_path)
    text = written.read_text().replace(f"cell ({PAD})", "cell (nokit_pad)")
    written.write_text(text)
    kit_path, _ = kit.library("typ")
    with pytest.raises(ComparisonError, match=f"{kit_path}: the library has no cell nokit_pad"):
        compare.compare_library("typ", written, kit_path)


def test_table_whose_rows_disagree_with_its_index_fails(kit, tmp_path):
    written = write_library(kit, tmp_path)
    lines = written.read_text().split("\n")
    start = next(number for number, line in enumerate(lines) if "cell_fall (" in line)
    del lines[start + 2]
    lines[start + 2] = lines[start + 2].rstrip(" \\").rstrip(", ") + " \\"
    written.write_text("\n".join(lines))
    kit_path, _ = kit.library("typ")
    with pytest.raises(ComparisonError, match=rf"{written}:{start + 1}: .*1 rows for 2 index_1 entries"):
        compare.compare_library("typ", written, kit_path)


def test_garbled_written_library_fails(kit, tmp_path):
    written = write_library(kit, tmp_path)
    written.write_text(written.read_text()[:-40])
    kit_path, _ = kit.library("typ")
    with pytest.raises(KitError):
        compare.compare_library("typ", written, kit_path)


def test_no_written_library_fails(kit, tmp_path):
    with pytest.raises(ComparisonError, match="no written library matches"):
        compare.compare_corner(kit, "typ", tmp_path / "*.lib")


def test_when_must_match(kit, tmp_path):
    written = write_library(kit, tmp_path)
    written.write_text(written.read_text().replace('related_pin : "c2p";', 'related_pin : "c2p";\n        when : "c2p";'))
    kit_path, _ = kit.library("typ")
    with pytest.raises(ComparisonError, match="has a twin"):
        compare.compare_library("typ", written, kit_path)


def entry(pad, kind, error):
    return Entry("typ", pad, kind, "cell_rise", 1e-10, 1e-12, 1.0 + error, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_median_in_both_orders(order):
    entries = [entry("pad_a", "combinational_delay", error) for error in (0.10, -0.30, 0.20)]
    entries += [entry("pad_b", "combinational_delay", error) for error in (0.05, 0.26, -0.25)]
    found = compare.medians(entries[::order])
    assert found[("typ", "pad_a", "combinational_delay")][0] == pytest.approx(0.20)
    assert found[("typ", "pad_b", "combinational_delay")][0] == pytest.approx(0.25)
    key, value = compare.worst(found)
    assert key[1] == "pad_b" and value == pytest.approx(0.25)


def test_signed_median_keeps_its_sign():
    found = compare.medians([entry("pad_a", "combinational_slew", error) for error in (-0.1, -0.2, 0.05)])
    median, bias, count = found[("typ", "pad_a", "combinational_slew")]
    assert (median, bias, count) == (pytest.approx(0.1), pytest.approx(-0.1), 3)


def test_worst_of_nothing_fails():
    with pytest.raises(ComparisonError):
        compare.worst({})


def test_figure_lines_print_the_gate_figures():
    found = compare.medians([entry("pad_a", "combinational_delay", 0.251), entry("pad_b", "combinational_delay", 0.1)])
    lines = compare.figure_lines(found)
    assert "median_pct = 25.100" in lines and "median_pct = 10.000" in lines
    assert lines[-1] == "worst_median_pct = 25.100"


@pytest.mark.parametrize("timing_type, related, kind, expected", [
    ("combinational", "c2p", "cell_rise", "combinational_delay"),
    ("combinational", "pad", "rise_transition", "receive_slew"),
    ("three_state_enable", "c2p_en", "cell_fall", "enable_delay"),
    ("three_state_disable_rise", "c2p_en", "fall_transition", "disable_slew"),
])
def test_arc_classes(timing_type, related, kind, expected):
    assert compare.arc_class(timing_type, related, {"pad"}, kind) == expected


def test_unknown_timing_type_fails():
    with pytest.raises(ComparisonError, match="no arc class"):
        compare.arc_class("setup_rising", "c2p", {"pad"}, "cell_rise")


@pytest.mark.parametrize("first, second", [
    ("c2p_en&!c2p", "(!c2p * c2p_en)"),
    ("!c2p_en & pad", "pad&c2p_en'"),
])
def test_when_spellings_of_one_state_twin(first, second):
    assert compare.when_key(first) == compare.when_key(second)


@pytest.mark.parametrize("first, second", [("c2p_en&!c2p", "c2p_en&c2p"), ("c2p|pad", "c2p&pad"), ("", "c2p")])
def test_when_of_other_states_do_not_twin(first, second):
    assert compare.when_key(first) != compare.when_key(second)


# Kit transition tables that copy the delay table of their arc

def table(kind, values, slews=(1e-10, 2e-10), loads=(1e-12, 2e-12)):
    return compare.Table("cell", "c2p_en", "pad", "three_state_disable", kind, "", list(slews), list(loads),
                         [list(row) for row in values], "kit.lib", 1)


def keyed(*tables):
    return {found.key: found for found in tables}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_transition_equal_to_its_delay_is_a_copy(edge):
    values = [[1.0, 1.1], [1.2, 1.3]]
    found = keyed(table(f"cell_{edge}", values), table(f"{edge}_transition", values))
    print(f"  {edge}_transition equal to cell_{edge}: a copy")
    assert compare.copied_slews(found) == [("cell", "c2p_en", "pad", "three_state_disable", f"{edge}_transition", "")]


def test_transition_differing_in_one_entry_is_kept():
    found = keyed(table("cell_rise", [[1.0, 1.1], [1.2, 1.3]]), table("rise_transition", [[1.0, 1.1], [1.2, 1.3001]]))
    assert compare.copied_slews(found) == []


def test_transition_equal_to_the_other_edge_is_kept():
    values = [[1.0, 1.1], [1.2, 1.3]]
    found = keyed(table("cell_fall", values), table("rise_transition", values), table("cell_rise", [[2.0, 2.1],
                                                                                                   [2.2, 2.3]]))
    assert compare.copied_slews(found) == []


def test_delay_equal_on_another_index_is_kept():
    values = [[1.0, 1.1], [1.2, 1.3]]
    found = keyed(table("cell_rise", values), table("rise_transition", values, loads=(1e-12, 3e-12)))
    assert compare.copied_slews(found) == []


# Medians per table on a made-up pair: constant kit tables, written tables with unequal errors

def case_entries():
    entries = compare.compare_library("typ", FOLDER / "written.lib", FOLDER / "kit.lib")
    print(f"compare: {len(entries)} entries of the made-up pair")
    return entries


@pytest.mark.parametrize("order", [1, -1])
def test_per_table_medians_keep_rise_and_fall_apart(order):
    found = compare.table_medians(case_entries()[::order])
    drive, receive = ("typ", "cell_io", "c2p->pad combinational"), ("typ", "cell_io", "pad->p2c combinational")
    expected = {drive + ("cell_rise",): (0.25, 0.25), drive + ("cell_fall",): (0.125, -0.125),
                drive + ("rise_transition",): (0.0, 0.0), drive + ("fall_transition",): (0.1, 0.1),
                receive + ("cell_rise",): (1.0, 1.0), receive + ("cell_fall",): (0.02, 0.02),
                receive + ("rise_transition",): (0.1, 0.1), receive + ("fall_transition",): (0.0, 0.0)}
    assert list(found) == list(expected)
    for key, (median, bias) in expected.items():
        assert found[key] == (pytest.approx(median, abs=1e-12), pytest.approx(bias, abs=1e-12), 4)


def test_class_medians_of_the_same_pair_lie_between_their_tables():
    found = compare.medians(case_entries())
    assert found[("typ", "cell_io", "combinational_delay")] == (pytest.approx(0.175), pytest.approx(0.025), 8)
    assert found[("typ", "cell_io", "receive_delay")] == (pytest.approx(0.51), pytest.approx(0.51), 8)


def test_gate_lines_do_not_depend_on_the_arc():
    entries = case_entries()
    lines = compare.figure_lines(compare.medians(entries))
    bare = compare.figure_lines(compare.medians([dataclasses.replace(entry, arc="") for entry in entries]))
    assert lines == bare
    assert "median_pct_cell_io_combinational_delay_typ = 17.500" in lines
    assert lines[-2:] == ["worst median: cell_io receive_delay at typ", "worst_median_pct = 51.000"]


def test_per_table_lines_hold_no_figure():
    lines = compare.table_lines(compare.table_medians(case_entries()))
    for line in lines:
        print(f"  {line}")
    assert lines[0] == ("per table at typ: cell_io c2p->pad combinational cell_rise, 4 entries, median of abs error "
                        "25.00%, signed median +25.00%")
    assert len(lines) == 8 and not any("=" in line for line in lines)


def test_report_holds_the_medians_per_table(tmp_path):
    compare.write_report(case_entries(), tmp_path, "run cases sample", "padmodels compare --corner typ")
    text = (tmp_path / "kit_comparison.md").read_text()
    assert "| typ | cell_io | receive_delay | 8 | 51.00% | +51.00% |" in text
    assert "| typ | cell_io | pad->p2c combinational | cell_rise | 4 | 100.00% | +100.00% |" in text
    assert "| typ | cell_io | pad->p2c combinational | cell_fall | 4 | 2.00% | +2.00% |" in text
    rows = (tmp_path / "kit_errors.run-cases-sample.csv").read_text().splitlines()
    assert rows[1].startswith("corner,pad,arc_class,arc,table,")
    assert rows[2] == "typ,cell_io,combinational_delay,c2p->pad combinational,cell_fall,1e-10,2e-14,1.9e-09,2e-09,-0.05"


def test_command_prints_the_gate_lines_and_the_table_lines(kit, tmp_path, capsys):
    write_library(kit, tmp_path)
    pattern = str(tmp_path / "{corner}" / "*.lib")
    assert cli.main(["compare", "--corner", "typ", "--lib", pattern]) == 0
    printed = capsys.readouterr().out.splitlines()
    expected = compare.figure_lines(compare.medians(compare.compare_corner(kit, "typ", pattern.format(corner="typ"))))
    assert [line for line in printed if "=" in line] == [line for line in expected if "=" in line]
    assert len([line for line in printed if line.startswith("per table at typ: sg13g2_IOPadOut4mA c2p->pad")]) == 4
