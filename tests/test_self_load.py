# Self-load study: index shift and report reading

import json
import re
import shutil
from pathlib import Path

import pytest

from padmodels import kitlib
from padmodels.errors import PadModelsError
from padmodels.studies import self_load
from padmodels.studies.self_load import SelfLoadError

CASES = Path(__file__).parent / "cases" / "self_load"
CELL = "sg13g2_IOPadSmall"
CAPACITANCE = 0.125


def small():
    return (CASES / "small.lib").read_text()


def parsed(text, tmp_path):
    path = tmp_path / "shifted.lib"
    path.write_text(text)
    return kitlib.parse(path)


def index_2(library, name):
    return kitlib.numbers(library.first("lu_table_template", name).values("index_2")[0][0])


# Shift of the pad templates

def test_shift_raises_every_pad_index_by_the_pad_capacitance(tmp_path):
    text, shift = self_load.total_load_library(small(), CELL)
    print(f"  shift {shift} pF")
    library = parsed(text, tmp_path)
    assert shift == pytest.approx(CAPACITANCE)
    assert index_2(library, "small_c2p_pad") == [0.625, 1.625, 4.125]
    assert index_2(library, "small_c2p_en_pad") == [0.375, 2.125, 6.125]


def test_shift_leaves_the_p2c_template_and_pin_as_they_are(tmp_path):
    text, _ = self_load.total_load_library(small(), CELL)
    library = parsed(text, tmp_path)
    assert index_2(library, "small_pad_p2c") == [0.01, 0.02, 0.05]
    assert library.first("cell", CELL).first("pin", "p2c").attributes["max_capacitance"] == "0.05"


def test_shift_raises_max_capacitance_to_the_largest_shifted_index(tmp_path):
    text, _ = self_load.total_load_library(small(), CELL)
    pin = parsed(text, tmp_path).first("cell", CELL).first("pin", "pad")
    assert float(pin.attributes["max_capacitance"]) == 6.125
    assert pin.attributes["capacitance"] == "0.125"


def test_shift_keeps_the_tables_and_notes_the_convention_in_the_header():
    text, _ = self_load.total_load_library(small(), CELL)
    assert re.findall(r"values \(.*\);", text) == re.findall(r"values \(.*\);", small())
    header = text[:text.index("*/")]
    assert "indexed by total load, the pad's own capacitance of 0.125 pF included" in header


def test_pad_index_reads_the_shifted_copy():
    text, _ = self_load.total_load_library(small(), CELL)
    index, largest = self_load.pad_index(text, CELL)
    assert index == [0.375, 0.625, 1.625, 2.125, 4.125, 6.125]
    assert largest == 6.125


# Libraries that can't be shifted

@pytest.mark.parametrize("old, new, message", [
    ("      capacitance : 0.125;\n", "", "pin pad of sg13g2_IOPadSmall has no capacitance"),
    ('index_2 ("0.5, 1.5, 4")', 'index_2 ("0.5, 1.5x, 4")', "'1.5x' is no number"),
    ("capacitance : 0.125;", "capacitance : 0.12.5;", "not a number"),
    ("cell_rise (small_c2p_en_pad)", "cell_rise (small_c2p_en_missing)", "template small_c2p_en_missing"),
])
def test_shift_of_a_broken_library_fails(old, new, message):
    text = small()
    assert text.count(old) == 1
    with pytest.raises(SelfLoadError, match=re.escape(message)) as caught:
        self_load.total_load_library(text.replace(old, new), CELL)
    print(f"  {caught.value}")
    assert isinstance(caught.value, PadModelsError)


def test_shift_of_a_template_shared_with_p2c_fails():
    text = small().replace("cell_rise (small_pad_p2c)", "cell_rise (small_c2p_pad)")
    with pytest.raises(SelfLoadError, match="serves pin pad and pin p2c"):
        self_load.total_load_library(text, CELL)


def test_shift_of_a_missing_pad_pin_fails():
    with pytest.raises(SelfLoadError, match="has no pin pad"):
        self_load.total_load_library(small().replace("pin (pad)", "pin (pad_other)"), CELL)


# Report reading

def test_report_items_carry_status_and_times():
    items = self_load.read_items(CASES / "report.json")
    print(f"  {[(item.name, item.passed, round(item.ratio, 3)) for item in items]}")
    assert [item.name for item in items] == ["sg13g2_IOPadSmall/typ/delay/c2p-pad/rise",
                                             "sg13g2_IOPadSmall/typ/slew/c2p-pad/rise/between"]
    passing, failing = items
    assert passing.passed and not failing.passed
    assert passing.ngspice_ps == 1590.0
    assert passing.ratio == pytest.approx(10 / (0.05 * 1590))
    assert failing.ratio == pytest.approx(200 / 110)
    assert failing.entry == "slew rise between points"


def copied_report(tmp_path, change):
    data = json.loads((CASES / "report.json").read_text())
    change(data["checks"]["arcs"]["items"])
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


def test_report_item_without_table_ps_fails(tmp_path):
    path = copied_report(tmp_path, lambda items: items[1].pop("table_ps"))
    with pytest.raises(SelfLoadError, match="has no table_ps"):
        self_load.read_items(path)


@pytest.mark.parametrize("change, message", [
    (lambda items: items[2].update(ngspice_ps=[]), "is empty"),
    (lambda items: items[2].update(ngspice_ps=["2200"]), "not a finite number"),
    (lambda items: items[1].update(status="n/a"), "not pass or fail"),
    (lambda items: items.clear(), "no delay or slew item"),
])
def test_report_with_an_unreadable_item_fails(tmp_path, change, message):
    with pytest.raises(SelfLoadError, match=message):
        self_load.read_items(copied_report(tmp_path, change))


def test_missing_or_foreign_report_fails(tmp_path):
    with pytest.raises(SelfLoadError, match="signoff wrote no report"):
        self_load.check_report(tmp_path / "report.json", "total", [], 0)
    shutil.copy(CASES / "report.json", tmp_path / "report.json")
    with pytest.raises(SelfLoadError, match="not external"):
        self_load.check_report(tmp_path / "report.json", "external", [], 0)
    with pytest.raises(SelfLoadError, match="signoff read none of"):
        self_load.check_report(tmp_path / "report.json", "total", ["build/self_load/total/typ/x.lib"], 0)


# Rows per arc

def test_rows_give_the_worst_item_of_each_arc_and_convention():
    items = self_load.read_items(CASES / "report.json")
    rows = self_load.arc_rows({"external": items, "total": items}, pads=(CELL,), corners=("typ",))
    assert len(rows) == 1
    key, found = rows[0]
    assert key == (CELL, "typ", "c2p-pad")
    worst, passed = found["total"]
    assert worst.name.endswith("/between") and not passed


def test_rows_of_reports_with_different_items_fail():
    items = self_load.read_items(CASES / "report.json")
    with pytest.raises(SelfLoadError, match="items in one report only"):
        self_load.arc_rows({"external": items, "total": items[:1]}, pads=(CELL,), corners=("typ",))


def test_rows_without_a_pad_and_corner_fail():
    items = self_load.read_items(CASES / "report.json")
    with pytest.raises(SelfLoadError, match="no delay item of sg13g2_IOPadSmall c2p-pad at slow"):
        self_load.arc_rows({"external": items, "total": items}, pads=(CELL,), corners=("typ", "slow"))
