# PAD load index as external load plus offset

import copy
from pathlib import Path

import pytest

from padmodels import kitlib
from padmodels.errors import KitError
from padmodels.kits import load

BASE = Path(__file__).parent / "cases" / "load_index" / "pad.lib"
RATIO = (550 / 0.01) ** (1 / 6)
EXTERNAL = [0.01 * RATIO**k for k in range(7)]
KIT_EXTERNAL = [0.01, 0.06166808, 0.3802952, 2.345208, 14.46245, 89.18714, 550]
KIT_CAPACITANCE = {"tt": 1.117215, "ss": 1.163007, "ff": 1.047768}
SS_OFFSET = 1.15787
SS_WHEN = ("(  !OE_N & DM[2] & !DM[1] & !DM[0] & SLOW )", "(  !OE_N & DM[2] & !DM[1] & !DM[0] & !SLOW )")
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Load tables of the case file, in file order
FIRST = ("OUT", "cell_rise")
SECOND = ("OUT", "rise_transition")
THIRD = ("OE_N", "cell_rise")
POWER = ("OUT", "rise_power")


def limit(value):
    return 1e-5 * abs(value) + 1e-5


def total(offset=1.0, scale=1.0, count=7):
    return [offset + value * scale for value in EXTERNAL[:count]]


def index_lines(path=BASE):
    """{(related pin, table kind): line of its index_2} of the case file."""
    pin = kitlib.parse(path).first("cell", "pad_case").first("pin", "PAD")
    found = {}
    for group in pin.groups:
        for table in group.groups:
            rows = table.values("index_2")
            if rows:
                found[(group.attributes["related_pin"], table.kind)] = rows[0][0].line
    return found


def case(tmp_path, indices=None, attributes=None, texts=None):
    """A copy of the case file with index_2 rows, attribute lines or whole texts replaced."""
    lines = BASE.read_text().split("\n")
    for key, values in (indices or {}).items():
        number = index_lines()[key] - 1
        row = values if isinstance(values, str) else ", ".join(f"{value:.12g}" for value in values)
        indent = lines[number][:len(lines[number]) - len(lines[number].lstrip())]
        lines[number] = f'{indent}index_2 ("{row}");'
    for start, change in (attributes or {}).items():
        number = next(number for number, line in enumerate(lines) if line.strip().startswith(start))
        lines[number] = change
    text = "\n".join(lines)
    for old, new in (texts or {}).items():
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


def read(path, cell="pad_case", pin="PAD"):
    return kitlib.load_index(kitlib.parse(path), cell, pin, path)


def fails(path, words, line=None, **names):
    with pytest.raises(KitError) as failed:
        read(path, **names)
    print(f"  {failed.value}")
    assert str(path) in str(failed.value)
    assert words in str(failed.value)
    if line is not None:
        assert failed.value.line == line
    return failed.value


# Real kit

@pytest.fixture(scope="module")
def kit_indices():
    kit = load("sky130")
    found = {}
    for corner in KIT_CAPACITANCE:
        print(f"reading the PAD load index at {corner}")
        found[corner] = kit.load_index(corner)
        print("\n".join(kitlib.load_index_lines(found[corner])[:3]))
    return found


@pytest.mark.parametrize("corner", list(KIT_CAPACITANCE))
def test_kit_external_series(kit_indices, corner):
    index = kit_indices[corner]
    print(f"{corner}: external {index.external}")
    assert index.capacitance == KIT_CAPACITANCE[corner]
    assert len(index.external) == len(KIT_EXTERNAL)
    assert all(abs(value - want) <= limit(want) for value, want in zip(index.external, KIT_EXTERNAL))


@pytest.mark.parametrize("corner", list(KIT_CAPACITANCE))
def test_kit_power_tables_have_no_offset(kit_indices, corner):
    power = [table for table in kit_indices[corner].tables if table.timing_type == "internal_power"]
    print(f"{corner}: {len(power)} power tables, offsets up to {max(abs(table.offset) for table in power):.2g}")
    assert len(power) == 52
    assert all(abs(table.offset) <= 1e-5 and not table.is_capacitance for table in power)


@pytest.mark.parametrize("corner", list(KIT_CAPACITANCE))
def test_kit_timing_offsets(kit_indices, corner):
    timing = [table for table in kit_indices[corner].tables if table.timing_type != "internal_power"]
    others = [table for table in timing if not table.is_capacitance]
    print(f"{corner}: {len(timing) - len(others)} timing tables at the pin capacitance, {len(others)} elsewhere")
    for table in others:
        print(f"  {table.offset:.5f} {table.related_pin} {table.timing_type} {table.when} {table.kind} "
              f"line {table.line}")
    assert len(timing) - len(others) == 104
    if corner != "ss":
        assert not others
        return
    assert all(abs(table.offset - SS_OFFSET) <= 1e-5 for table in others)
    found = sorted((table.related_pin, table.timing_type, table.when, table.kind) for table in others)
    assert found == sorted(("OUT", "combinational", when, kind) for when in SS_WHEN for kind in KINDS)


def test_kit_report_names_the_ss_tables(kit_indices):
    lines = [line for line in kitlib.load_index_lines(kit_indices["ss"]) if "internal_power" not in line]
    print("\n".join(lines))
    assert "  pin capacitance 1.163007" in lines
    assert "  offset 1.15787: 8 tables" in lines
    assert sum(SS_WHEN[0] in line for line in lines) == 4


# Case file

def test_case_file_reads_clean():
    index = read(BASE)
    print("\n".join(kitlib.load_index_lines(index)))
    assert index.capacitance == 1.0
    assert [(table.related_pin, table.kind) for table in index.tables] == [FIRST, SECOND, THIRD, POWER]
    assert [table.is_capacitance for table in index.tables] == [True, True, True, False]
    assert abs(index.tables[-1].offset) < 1e-9
    assert index.tables[0].timing_type == "combinational" and index.tables[0].when == "(  !OE_N & SLOW )"
    assert index.tables[-1].timing_type == "internal_power"
    assert all(abs(value - want) <= 1e-9 * want for value, want in zip(index.external, EXTERNAL))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, passes", [(0.95, True), (1.05, False)])
def test_value_moved_near_the_printed_tolerance(tmp_path, sign, factor, passes):
    values = total()
    values[3] += sign * factor * limit(values[3])
    print(f"value 3 moved by {sign * factor:+.2f} of the tolerance")
    path = case(tmp_path, {FIRST: values})
    if passes:
        assert read(path).tables[0].is_capacitance
    else:
        fails(path, "not a geometric series", index_lines()[FIRST] - 2)


@pytest.mark.parametrize("row, words", [
    ("1, 2, 4, 7, 12, 20, 33", "not a geometric series"),
    ("1, 2, 3, 4, 5, 6, 7", "not more than 1"),
    ("551, 90.18714078, 15.46244742, 3.34520788, 1.380295246, 1.061668083, 1.01", "does not increase"),
])
def test_index_that_is_no_series_fails(tmp_path, row, words):
    fails(case(tmp_path, {THIRD: row}), words, index_lines()[THIRD] - 2)


@pytest.mark.parametrize("count, passes", [(2, False), (3, True)])
def test_index_length(tmp_path, count, passes):
    print(f"every load index with {count} values")
    indices = {key: total(count=count) for key in (FIRST, SECOND, THIRD)}
    indices[POWER] = EXTERNAL[:count]
    path = case(tmp_path, indices)
    if passes:
        index = read(path)
        assert len(index.external) == 3 and [table.is_capacitance for table in index.tables] == [True] * 3 + [False]
    else:
        fails(path, "has 2 values, and a series needs at least 3", index_lines()[FIRST] - 2)


def test_non_number_in_an_index_fails(tmp_path):
    fails(case(tmp_path, {SECOND: "1.01, 1.06x, 1.380295246"}), "'1.06x' is no number", index_lines()[SECOND])


@pytest.mark.parametrize("value", ["1.0p", "nan", "inf"])
def test_non_number_capacitance_fails(tmp_path, value):
    fails(case(tmp_path, attributes={"capacitance : 1.0": f"      capacitance : {value};"}), "not a finite number")


def test_missing_capacitance_fails(tmp_path):
    fails(case(tmp_path, attributes={"capacitance : 1.0": ""}), "has no capacitance")


def test_missing_cell_and_pin_fail():
    fails(BASE, "no cell pad_none", cell="pad_none")
    fails(BASE, "has no pin PAD_NONE", pin="PAD_NONE")


def test_missing_load_unit_fails(tmp_path):
    path = case(tmp_path, texts={'capacitive_load_unit (1.000000, \\\n    "pf");': ""})
    fails(path, "no capacitive_load_unit")


def test_non_finite_load_unit_fails(tmp_path):
    path = case(tmp_path, texts={'capacitive_load_unit (1.000000,': 'capacitive_load_unit (nan,'})
    fails(path, "capacitive_load_unit value 'nan' is not a finite number")


def test_template_that_does_not_exist_fails(tmp_path):
    path = case(tmp_path, texts={'rise_transition ("del_2_7")': 'rise_transition ("del_2_8")'})
    fails(path, "names lu_table_template del_2_8", index_lines()[SECOND] - 2)


def test_power_table_on_a_timing_template_fails(tmp_path):
    path = case(tmp_path, texts={'rise_power ("power_outputs_1")': 'rise_power ("del_2_7")'})
    fails(path, "names power_lut_template del_2_7", index_lines()[POWER] - 2)


def test_load_table_without_an_index_fails(tmp_path):
    lines = BASE.read_text().split("\n")
    template_row = next(line for line in lines if line.strip().startswith("index_2") and '"1, 2' in line)
    third_row = lines[index_lines()[THIRD] - 1]
    text = BASE.read_text().replace(template_row + "\n", "", 1).replace(third_row + "\n", "", 1)
    path = tmp_path / "case.lib"
    path.write_text(text)
    fails(path, "has no index_2")


def test_pin_without_load_tables_fails(tmp_path):
    path = case(tmp_path, texts={"total_output_net_capacitance": "input_net_transition"})
    fails(path, "has no table with a total_output_net_capacitance axis")


# Series of different tables

@pytest.mark.parametrize("odd", [FIRST, SECOND])
def test_different_series_fail_in_either_order(tmp_path, odd):
    print(f"{odd[0]} {odd[1]} carries a steeper series")
    indices = {key: total() for key in (FIRST, SECOND, THIRD, POWER)}
    indices[odd] = [1.0 + 0.01 * 7.0**k for k in range(7)]
    failure = fails(case(tmp_path, indices), "has external load")
    assert failure.line == index_lines()[SECOND] - 2


@pytest.mark.parametrize("odd", [FIRST, THIRD])
def test_different_series_fail_against_the_power_table(tmp_path, odd):
    failure = fails(case(tmp_path, {odd: total(scale=1.1)}), "has external load")
    assert failure.line == index_lines()[odd] - 2


@pytest.mark.parametrize("odd", [FIRST, SECOND])
@pytest.mark.parametrize("scale, passes", [(1 + 0.9e-5, True), (1 - 0.9e-5, True),
                                           (1 + 1.1e-5, False), (1 - 1.1e-5, False)])
def test_series_near_the_printed_tolerance(tmp_path, odd, scale, passes):
    print(f"{odd[0]} {odd[1]} series scaled by {scale:.7f}")
    indices = {key: total() for key in (FIRST, SECOND, THIRD, POWER)}
    indices[odd] = total(scale=scale)
    path = case(tmp_path, indices)
    if passes:
        assert all(table.is_capacitance for table in read(path).tables)
    else:
        fails(path, "has external load", index_lines()[SECOND] - 2)


@pytest.mark.parametrize("shift, from_power", [(0.9e-5, True), (-0.9e-5, True), (1.1e-5, False), (-1.1e-5, False)])
def test_external_taken_from_a_zero_offset_table(tmp_path, shift, from_power):
    printed = [value + shift for value in EXTERNAL]
    index = read(case(tmp_path, {POWER: printed}))
    print(f"power table shifted by {shift:+.1e}: external starts {index.external[0]:.8g}")
    want = printed if from_power else EXTERNAL
    assert all(abs(value - expected) <= 1e-8 * expected for value, expected in zip(index.external, want))


# Offset against the pin capacitance

@pytest.mark.parametrize("capacitance, matches", [(1.000099, True), (0.999901, True),
                                                  (1.000101, False), (0.999899, False)])
def test_offset_near_the_pin_capacitance(tmp_path, capacitance, matches):
    path = case(tmp_path, attributes={"capacitance : 1.0": f"      capacitance : {capacitance};"})
    index = read(path)
    print(f"capacitance {capacitance}: timing tables at the capacitance {[t.is_capacitance for t in index.tables]}")
    assert [table.is_capacitance for table in index.tables] == [matches] * 3 + [False]


def test_report_lists_tables_away_from_the_capacitance(tmp_path):
    index = read(case(tmp_path, {THIRD: total(offset=1.2)}))
    lines = kitlib.load_index_lines(index)
    print("\n".join(lines))
    assert lines[1:] == [
        "  pin capacitance 1",
        "  external load 0.01, 0.06166808, 0.3802952, 2.345208, 14.46245, 89.18714, 550",
        "  offset 0.00000 (the external load alone): 1 table",
        "  offset 1.00000 (the pin capacitance): 2 tables",
        "  offset 1.20000: 1 table",
        f"    OE_N three_state_enable cell_rise, line {index_lines()[THIRD] - 2}",
    ]


# Offsets held to the kit data file

@pytest.mark.parametrize("entries, message", [
    ([], "does not list that offset with that count"),
    ([{"offset": 1.15787, "count": 7, "reason": "one short"}], "does not list that offset with that count"),
    ([{"offset": 1.15787, "count": 9, "reason": "one over"}], "does not list that offset with that count"),
    ([{"offset": 1.15787, "count": 8, "reason": "as in the kit"}, {"offset": 1.2, "count": 1, "reason": "absent"}],
     "has none"),
])
def test_kit_offsets_are_held_to_the_data_file(entries, message):
    kit = load("sky130")
    kit.data = copy.deepcopy(kit.data)
    kit.data["load_index"]["ss"] = entries
    print(f"ss offsets listed as {entries}")
    with pytest.raises(KitError, match=message):
        kit.load_index("ss")


def test_kit_offset_listed_at_another_corner_fails():
    kit = load("sky130")
    kit.data = copy.deepcopy(kit.data)
    kit.data["load_index"]["tt"] = [{"offset": 1.15787, "count": 8, "reason": "listed at the wrong corner"}]
    print("ss offsets listed at tt as well")
    with pytest.raises(KitError, match="has none"):
        kit.load_index("tt")


# Non-finite index values
# float() takes every spelling below, and a nan once passed the series check at the pin capacitance

SPELLINGS = ["nan", "NaN", "-nan", "inf", "-inf", "+Infinity", "1e999"]


def spelled(values, position, word):
    words = [f"{value:.12g}" for value in values]
    words[position] = word
    return ", ".join(words)


@pytest.mark.parametrize("word", SPELLINGS)
@pytest.mark.parametrize("key, values", [(FIRST, total()), (POWER, EXTERNAL)], ids=["timing", "power"])
def test_non_finite_index_value_fails(tmp_path, word, key, values):
    print(f"{key[0]} {key[1]} index_2 with {word!r} at value 3")
    path = case(tmp_path, {key: spelled(values, 3, word)})
    fails(path, f"holds {word!r}, which is not a finite number", index_lines()[key])


@pytest.mark.parametrize("position", [0, 6])
def test_non_finite_value_at_either_end_fails(tmp_path, position):
    print(f"cell_rise index_2 with nan at value {position}")
    path = case(tmp_path, {FIRST: spelled(total(), position, "nan")})
    fails(path, "'nan', which is not a finite number", index_lines()[FIRST])


def test_non_finite_template_index_fails(tmp_path):
    # Take the power table's index from its template, which then holds the nan
    row = index_lines()[POWER]
    lines = BASE.read_text().split("\n")
    del lines[row - 1]
    template = next(number for number, line in enumerate(lines) if "power_lut_template (power_outputs_1)" in line)
    lines[template + 4] = '    index_2 ("1, 2, nan, 4, 5, 6, 7");'
    path = tmp_path / "case.lib"
    path.write_text("\n".join(lines))
    print(f"template index_2 on line {template + 5}: {lines[template + 4].strip()}")
    fails(path, "'nan', which is not a finite number", template + 5)


# Offset rule of the sky130 kit, read on the case file

def case_kit(path, listed=()):
    """The sky130 kit reading the case file as its tt library, with the tt offsets listed as given."""
    kit = load("sky130")
    kit.data = copy.deepcopy(kit.data)
    kit.data["pads"]["proof"] = ["pad_case"]
    kit.data["load_index"] = {"tt": [{"offset": offset, "count": count, "reason": "case"} for offset, count in listed]}
    kit._libraries = {"tt": (path, kitlib.parse(path))}
    return kit


def kit_fails(path, words, line, listed=()):
    with pytest.raises(KitError) as failed:
        case_kit(path, listed).load_index("tt")
    print(f"  {failed.value}")
    assert (failed.value.path, failed.value.line) == (path, line)
    assert words in str(failed.value)
    return str(failed.value)


def test_case_file_passes_the_offset_rule():
    index = case_kit(BASE).load_index("tt")
    print("\n".join(kitlib.load_index_lines(index)))
    assert [table.is_capacitance for table in index.tables] == [True, True, True, False]


@pytest.mark.parametrize("capacitance", [1.0, 1.117215])
def test_power_table_at_the_pin_capacitance_fails(tmp_path, capacitance):
    print(f"power table at the pin capacitance {capacitance}")
    indices = {key: total(offset=capacitance) for key in (FIRST, SECOND, THIRD)}
    indices[POWER] = total(offset=round(capacitance, 5))
    path = case(tmp_path, indices, {"capacitance : 1.0": f"      capacitance : {capacitance};"})
    assert read(path).tables[-1].is_capacitance
    message = kit_fails(path, "the pin capacitance, but an internal-power table belongs at the external load alone",
                        index_lines()[POWER] - 2)
    assert f"takes an offset of {capacitance:.5f} pF" in message
    assert "neither" not in message


@pytest.mark.parametrize("offset, passes", [(0.9e-4, True), (-0.9e-4, True), (1.1e-4, False), (-1.1e-4, False),
                                            (0.5, False)])
def test_power_table_away_from_zero(tmp_path, offset, passes):
    print(f"power table at an offset of {offset:g} pF")
    path = case(tmp_path, {POWER: total(offset=offset)})
    if passes:
        assert not case_kit(path).load_index("tt").tables[-1].is_capacitance
        return
    message = kit_fails(path, "which is neither the pin capacitance 1.00000 pF nor zero", index_lines()[POWER] - 2)
    assert f"offset of {offset:.5f} pF" in message


def test_power_table_at_a_listed_offset_passes(tmp_path):
    path = case(tmp_path, {POWER: total(offset=0.5)})
    index = case_kit(path, [(0.5, 1)]).load_index("tt")
    print(f"power table at 0.5 pF, listed: offset {index.tables[-1].offset:.5f}")
    assert abs(index.tables[-1].offset - 0.5) < 1e-9
    kit_fails(path, "does not list that offset with that count", index_lines()[POWER] - 2, [(0.5, 2)])


@pytest.mark.parametrize("key", [FIRST, THIRD])
def test_timing_table_at_zero_offset_fails(tmp_path, key):
    print(f"{key[0]} {key[1]} indexed by the external load alone")
    path = case(tmp_path, {key: EXTERNAL})
    message = kit_fails(path, "the external load alone, but a timing table belongs at the pin capacitance 1.00000 pF",
                        index_lines()[key] - 2)
    assert "takes an offset of 0.00000 pF" in message


def test_timing_table_at_a_listed_zero_offset_passes(tmp_path):
    path = case(tmp_path, {THIRD: EXTERNAL})
    index = case_kit(path, [(0.0, 1)]).load_index("tt")
    print(f"OE_N cell_rise at zero, listed: {[table.is_capacitance for table in index.tables]}")
    assert [table.is_capacitance for table in index.tables] == [True, True, False, False]


def test_non_finite_index_fails_through_the_kit(tmp_path):
    path = case(tmp_path, {SECOND: spelled(total(), 3, "nan")})
    kit_fails(path, "'nan', which is not a finite number", index_lines()[SECOND])


@pytest.mark.parametrize("entry", [{"count": 1}, {"offset": 0.5}, {"offset": "half", "count": 1},
                                   {"offset": float("nan"), "count": 1}, {"offset": 0.5, "count": 0}])
def test_garbled_offset_entry_fails(tmp_path, entry):
    path = case(tmp_path, {POWER: total(offset=0.5)})
    kit = case_kit(path)
    kit.data["load_index"]["tt"] = [entry]
    print(f"tt offsets listed as {entry}")
    with pytest.raises(KitError, match=r"\[load_index\] entry") as failed:
        kit.load_index("tt")
    print(f"  {failed.value}")
