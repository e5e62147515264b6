# Kit findings

import pytest

from padmodels.checks import compare, findings
from padmodels.errors import KitError, PadModelsError

from conftest import CASES

FOLDER = CASES / "findings"
LEF = FOLDER / "clean.lef"


def scan(name, kind=None):
    library = findings.read(FOLDER / name, "typ")
    found = findings.scan(library, findings.lef_sizes(LEF), "clean.lef")
    if kind is not None:
        found = [finding for finding in found if finding.kind == kind]
    print(f"  {name}: {len(found)} findings")
    for finding in found:
        print(f"    {finding.kind} {finding.cell} {finding.subject}: {finding.numbers}")
    return found


def subjects(found, text):
    return [finding for finding in found if text in finding.subject or text in finding.numbers]


# Clean case

def test_clean_library_has_no_finding():
    assert scan("clean.lib") == []


# Copied tables

def test_copy_across_cells_and_kinds_is_found():
    found = scan("copy.lib", "copy")
    assert len(found) == 1
    assert found[0].cell == "cell_a2mA"
    assert "cell_rise" in found[0].subject
    assert "cell_a8mA a->pad combinational cell_fall" in found[0].subject


def test_copy_in_every_corner_is_found():
    libraries = [findings.read(FOLDER / "clean.lib", corner) for corner in ("typ", "slow")]
    found = findings.corner_copies(libraries)
    assert {finding.corner for finding in found} == {"typ", "slow"}
    assert all("the same in every corner" in finding.subject for finding in found)
    changed = [findings.read(FOLDER / "clean.lib", "typ"), findings.read(FOLDER / "copy.lib", "slow")]
    assert not [finding for finding in findings.corner_copies(changed) if finding.cell == "cell_a2mA"
                and "a->pad" in finding.subject]


# Row and column counts

def test_short_table_is_found():
    found = scan("shape.lib", "shape")
    assert len(found) == 1
    assert "values hold 2 rows of 3" in found[0].numbers
    assert "needs 3 rows of 3" in found[0].numbers


# Index overrides between drive strengths

def test_override_between_drive_strengths_is_found():
    found = scan("override.lib", "override")
    rows = [finding for finding in found if finding.cell == "cell_a*mA"]
    assert len(rows) == 1
    assert "2mA: 1, 2, 4 (template" in rows[0].numbers
    assert "8mA: 1, 3, 5 (own" in rows[0].numbers


# max_capacitance

def test_max_capacitance_just_below_the_index_is_found():
    found = scan("max_capacitance_below.lib", "max_capacitance")
    assert len(found) == 1
    assert found[0].numbers.startswith("3.99 pF against a largest load index of 4 pF")


def test_max_capacitance_equal_to_the_index_is_clean():
    assert scan("clean.lib", "max_capacitance") == []


@pytest.mark.parametrize("name", ["max_capacitance_largest_first.lib", "max_capacitance_largest_last.lib"])
def test_max_capacitance_takes_the_largest_index_in_either_order(name):
    found = scan(name, "max_capacitance")
    assert len(found) == 1
    assert "largest load index of 8 pF" in found[0].numbers


# Monotonic tables

def test_drop_along_the_load_just_above_rounding_is_found():
    found = scan("load_drop_above.lib")
    assert [finding.kind for finding in found if finding.kind.startswith("monotonic")] == ["monotonic_load"]
    assert "1 to 0.999985" in subjects(found, "cell_rise")[0].numbers


def test_drop_along_the_load_just_below_rounding_is_clean():
    assert [finding for finding in scan("load_drop_below.lib") if finding.kind.startswith("monotonic")] == []


def test_drop_along_the_slew_is_a_separate_finding():
    found = scan("slew_drop.lib")
    assert [finding.kind for finding in found if finding.kind.startswith("monotonic")] == ["monotonic_slew"]
    assert "1 to 0.9" in found[0].numbers


@pytest.mark.parametrize("rows", [[[3.0, 2.9, 3.2], [3.0, 2.4, 3.2]], [[3.0, 2.4, 3.2], [3.0, 2.9, 3.2]]])
def test_largest_drop_is_taken_in_either_order(rows):
    count, worst = findings.decreases(rows)
    assert count == 2
    assert worst[3:] == (3.0, 2.4)


# Areas

def test_area_just_past_the_tolerance_is_found():
    found = scan("area_above.lib", "area")
    assert len(found) == 1
    assert "200.001 against SIZE 10 BY 20 = 200" in found[0].numbers


def test_area_within_the_tolerance_is_clean():
    assert scan("area_below.lib", "area") == []


def test_cell_without_a_macro_is_found():
    library = findings.read(FOLDER / "clean.lib", "typ")
    sizes = findings.lef_sizes(LEF)
    del sizes["cell_supply"]
    found = findings.areas(library, sizes, "clean.lef")
    assert [(finding.cell, finding.numbers) for finding in found] == [("cell_supply", "no MACRO in clean.lef")]


# Supply pads

def test_supply_pad_with_a_function_is_found():
    found = scan("supply_function.lib", "supply")
    assert len(found) == 1
    assert found[0].cell == "cell_supply"
    assert found[0].subject == "pg_pin vdd function"


# Other inconsistencies

@pytest.mark.parametrize("name, text", [
    ("sense.lib", "timing_sense negative_unate, function \"a\" is positive_unate"),
    ("three_state_sense.lib", "three_state \"en'\" needs positive_unate"),
    ("own_function.lib", "function \"(pad)\" names its own pin"),
    ("footprint.lib", "shared by cell_a2mA, cell_a8mA"),
    ("voltage_name.lib", "input_voltage \"core_in\" is not declared"),
    ("drive_limit.lib", "8mA 3.9 pF below 2mA 4 pF"),
    ("template_above.lib", "index 10, 41 pF, the other templates reach 4 pF"),
    ("forced_steps.lib", "cell_rise: every step from 1 to 4 pF is positive"),
])
def test_other_planted_case_is_found(name, text):
    found = scan(name, "other")
    assert found
    assert len([finding for finding in found if text in finding.numbers]) == 1


@pytest.mark.parametrize("name", ["template_below.lib", "forced_steps_above.lib"])
def test_other_case_just_inside_the_limit_is_clean(name):
    assert scan(name, "other") == []


# Voltage levels against the voltage_map

def levels(name):
    found = findings.voltage_levels(findings.read(FOLDER / name, "fast"))
    print(f"  {name}: {len(found)} voltage findings")
    for finding in found:
        print(f"    {finding.subject}: {finding.numbers}")
    return {finding.subject: finding.numbers for finding in found}


def test_level_just_past_the_tolerance_is_found():
    assert levels("voltage_above.lib") == {
        "input_voltage core": "vih 1.3211 V against vdd 1.32 V in the voltage_map (c2p of cell_out)"}


def test_level_just_inside_the_tolerance_is_clean():
    assert levels("voltage_below.lib") == {}


def test_unscaled_groups_are_found():
    found = levels("voltage_unscaled.lib")
    assert found["input_voltage core"] == "vih 1.2 V and vimax 1.2 V against vdd 1.32 V in the voltage_map " \
                                          "(c2p of cell_out)"
    assert found["output_voltage pad"].startswith("voh 3.3 V and vomax 3.3 V against iovdd 3.6 V")
    assert found["output_voltage spare"] == "no pin names the group, so it has no supply to compare with"
    assert len(found) == 3


def test_groups_that_agree_with_the_voltage_map_are_clean():
    assert levels("slew_kit.lib") == {}


@pytest.mark.parametrize("name", ["clean.lib", "voltage_garbled.lib"])
def test_library_without_a_voltage_map_or_with_a_garbled_level_fails(name):
    with pytest.raises(KitError) as failed:
        levels(name)
    print(f"  {failed.value}")


# Kit tables flat along the input slew

def written(name):
    return findings.written_library(FOLDER / name, "typ")


def flat(kit_name, written_name):
    found, coverage = findings.flat_slews(FOLDER / kit_name, "typ", [written(written_name)])
    print(f"  {kit_name} against {written_name}: {len(found)} findings, coverage {coverage}")
    return found, coverage


def test_flat_kit_table_against_a_written_move_just_past_the_bound():
    found, coverage = flat("slew_kit.lib", "slew_written_above.lib")
    assert [(finding.cell, finding.subject) for finding in found] == [("cell_io", "pad->p2c combinational cell_rise")]
    assert found[0].numbers.startswith("kit: within 0.99 of the bound from 0.1 to 2 ns")
    assert "written: 1.01 times the bound (1.0505 ns at 0.1 ns to 1 ns at 2 ns, 0.02 pF)" in found[0].numbers
    assert coverage == {"cell_io": "2 flat, 2 compared, 1 past the bound", "cell_in": "1 flat, not written"}


def test_written_move_just_inside_the_bound_is_clean():
    found, coverage = flat("slew_kit.lib", "slew_written_below.lib")
    assert found == []
    assert coverage["cell_io"] == "2 flat, 2 compared, 0 past the bound"


def test_kit_table_just_past_flat_is_left_out():
    found, coverage = flat("slew_kit_sloped.lib", "slew_written_above.lib")
    assert found == []
    assert coverage["cell_io"] == "1 flat, 1 compared, 0 past the bound"


def slew_table(columns):
    rows = [list(row) for row in zip(*columns)]
    return compare.Table("cell", "pad", "p2c", "combinational", "cell_rise", "", [1e-10, 2e-10, 3e-10],
                         [1e-14, 1e-13], rows, "written.lib", 1)


@pytest.mark.parametrize("columns, expected", [
    (([1e-10, 1.2e-10, 1.1e-10], [2e-10, 2.1e-10, 2.5e-10]), (2, 1)),
    (([2e-10, 2.1e-10, 2.5e-10], [1e-10, 1.2e-10, 1.1e-10]), (2, 0)),
])
def test_largest_slew_move_is_taken_in_either_order(columns, expected):
    ratio, row, column = findings.slew_move(slew_table(columns))
    print(f"  worst move {ratio:.3f} of the bound at row {row}, column {column}")
    assert (row, column) == expected
    assert ratio == pytest.approx(0.5e-10 / (0.05 * 2.5e-10))


def test_slew_move_needs_two_rows():
    assert findings.slew_move(slew_table(([1e-10, 2e-10, 3e-10], [1e-10, 2e-10, 3e-10])), rows=[0]) is None


# Pin capacitance against the kit

def test_capacitance_ratio_per_pin():
    rows, unwritten = findings.pin_capacitances(FOLDER / "slew_kit.lib", "typ", [written("slew_written_above.lib")])
    assert [(pad, corner) for pad, corner, _ in rows] == [("cell_io", "typ")]
    pins = {pin: findings._ratio_text(pair) for pin, pair in rows[0][2].items()}
    print(f"  cell_io at typ: {pins}")
    assert pins == {"pad": "0.800 (0.2 / 0.25)", "c2p": "1.000 (0.03 / 0.03)", "c2p_en": "written none, kit 0.02",
                    "p2c": "none in either"}
    assert unwritten == ["cell_in"]


def test_written_cell_missing_from_the_kit_fails():
    with pytest.raises(KitError, match="cell cell_io is not in the kit library"):
        findings.pin_capacitances(FOLDER / "voltage_above.lib", "typ", [written("slew_written_above.lib")])


def test_negative_capacitance_fails():
    with pytest.raises(KitError, match="capacitance of cell_io pad is '-0.2'"):
        findings.pin_capacitances(FOLDER / "slew_kit.lib", "typ", [written("slew_written_negative_capacitance.lib")])


@pytest.mark.parametrize("name", ["garbled.lib", "none.lib"])
def test_garbled_or_missing_written_library_fails(name):
    with pytest.raises(PadModelsError) as failed:
        written(name)
    print(f"  {failed.value}")


def test_written_pattern_without_a_match_fails(kit, tmp_path):
    with pytest.raises(KitError, match="no written library matches"):
        findings.read_written(kit, str(tmp_path / "{corner}" / "*.lib"))


def test_garbled_written_library_fails_without_a_report(kit, tmp_path):
    out = tmp_path / "findings.md"
    assert findings.main(["--written", str(FOLDER / "garbled.lib"), "--out", str(out)]) == 1
    assert not out.exists()


# Bias sign

@pytest.mark.parametrize("values, text", [
    ([-0.02, -0.08], "negative in all 2 groups (2.0% to 8.0%)"),
    ([-0.08, -0.02], "negative in all 2 groups (2.0% to 8.0%)"),
    ([0.03, 0.01], "positive in all 2 groups (1.0% to 3.0%)"),
    ([-0.03, 0.01], "does not hold everywhere"),
    ([0.01, -0.03], "does not hold everywhere"),
])
def test_sign_sentence(values, text):
    medians = {("typ", f"cell_{number}", "combinational_delay"): (abs(value), value, 9)
               for number, value in enumerate(values)}
    sentence = findings.sign_sentence(medians)
    print(f"  {sentence}")
    assert text in sentence


def test_run_name_is_read_from_the_header():
    path = FOLDER / "written_with_run.lib"
    assert findings.run_names([path]) == {path: "run cases sample"}


# Inputs that must fail

@pytest.mark.parametrize("name", ["garbled.lib", "garbled_values.lib", "none.lib"])
def test_garbled_or_missing_library_fails(name):
    with pytest.raises(KitError) as failed:
        findings.read(FOLDER / name, "typ")
    print(f"  {failed.value}")


@pytest.mark.parametrize("name", ["garbled.lef", "none.lef"])
def test_garbled_or_missing_lef_fails(name):
    with pytest.raises(KitError) as failed:
        findings.lef_sizes(FOLDER / name)
    print(f"  {failed.value}")


def test_written_library_without_a_run_name_fails():
    with pytest.raises(KitError):
        findings.run_names([FOLDER / "written_without_run.lib"])


def test_empty_comparison_fails():
    with pytest.raises(PadModelsError):
        findings.sign_sentence({})


def test_unknown_kit_fails_without_a_report(tmp_path):
    out = tmp_path / "findings.md"
    assert findings.main(["--kit", "nokit", "--out", str(out)]) == 1
    assert not out.exists()


def test_missing_written_libraries_fail_without_a_report(kit, tmp_path):
    out = tmp_path / "findings.md"
    assert findings.main(["--written", str(tmp_path / "{corner}" / "*.lib"), "--out", str(out)]) == 1
    assert not out.exists()


# The real kit

def test_real_kit_report(kit, tmp_path):
    out = tmp_path / "findings.md"
    assert findings.main(["--kit", "sg13g2", "--written", "models/lib/{corner}/*.lib", "--out", str(out)]) == 0
    text = out.read_text()
    rows = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| sg13g2")}
    capacitance = [line for line in text.splitlines()
                   if line.startswith("| sg13g2_IOPadOut16mA | pin pad max_capacitance")]
    print(f"  {len(text.splitlines())} lines, {len(rows)} cells in tables")
    assert capacitance and "4.21305 pF against a largest load index of 15 pF" in capacitance[0]
    override = [line for line in text.splitlines() if line.startswith("| sg13g2_IOPadOut*mA")]
    assert override and "4mA: 1, 2, 3, 4, 7, 10" in override[0] and "16mA: 1, 3, 7, 9, 12, 15" in override[0]
    assert "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib" in text
    assert "`run " in text

    # Check the sections drawn from the written libraries and the voltage_map
    lines = text.splitlines()
    flat = [line for line in lines if line.startswith("| sg13g2_IOPadInOut30mA | pad->p2c combinational cell_rise |")]
    assert flat and "| typ, slow, fast |" in flat[0]
    coverage = [line for line in lines if line.startswith("| sg13g2_IOPadIn | ")]
    assert coverage and coverage[0].count("not written") == 3
    assert any(line.startswith("| sg13g2_IOPadInOut30mA | fast | 0.") for line in lines)
    voltage = [line for line in lines if line.startswith("| library | input_voltage pad |")]
    assert voltage and "| slow, fast |" in voltage[0] and "against iovdd 3.6 V" in voltage[0]
