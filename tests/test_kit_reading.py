# Kit files and their errors

import pytest

from padmodels import kitlib, kits
from padmodels.errors import KitError

PAD = "sg13g2_IOPadOut4mA"


# Errors that name the file

def test_unknown_kit_names_its_data_file():
    with pytest.raises(KitError) as failed:
        kits.load("nokit")
    print(f"  {failed.value}")
    assert "nokit.toml" in str(failed.value)
    assert str(failed.value.path).endswith("nokit.toml")


@pytest.mark.parametrize("name", ["sg13g2_IOPadNone", "sg13g2_IOPadVdd"])
def test_unknown_pad_names_the_netlist(kit, name):
    with pytest.raises(KitError) as failed:
        kit.pad(name)
    print(f"  {failed.value}")
    assert name in str(failed.value)
    assert failed.value.path == kit.path("netlist")


def test_missing_liberty_file_is_named(tmp_path):
    missing = tmp_path / "sg13g2_io_none.lib"
    with pytest.raises(KitError) as failed:
        kitlib.parse(missing)
    assert str(missing) in str(failed.value)


def test_missing_corner_liberty_of_the_kit_is_named(kit):
    # Load a second kit object, so that the shared one keeps its data
    other = kits.load("sg13g2")
    other.data["corner"]["typ"] = {**other.data["corner"]["typ"], "liberty": "libs.ref/sg13g2_io/lib/none.lib"}
    with pytest.raises(KitError) as failed:
        other.corner("typ")
    print(f"  {failed.value}")
    assert str(other.folder / "libs.ref/sg13g2_io/lib/none.lib") in str(failed.value)


def test_missing_lef_macro_is_named(kit):
    with pytest.raises(KitError) as failed:
        kitlib.lef_area(kit.path("lef"), "sg13g2_IOPadNone")
    assert str(kit.path("lef")) in str(failed.value)


# Garbled header lines

def garble(source, target, start, change):
    """Copy a Liberty file with one line changed; returns the line's number."""
    lines = source.read_text().split("\n")
    number = next(index for index, line in enumerate(lines) if line.strip().startswith(start))
    lines[number] = change(lines[number])
    target.write_text("\n".join(lines))
    return number + 1


GARBLES = [
    pytest.param("time_unit", lambda line: line.replace(" : ", " "), id="colon left out"),
    pytest.param("capacitive_load_unit", lambda line: line.replace(")", ""), id="parenthesis left out"),
    pytest.param("voltage_map (iovdd", lambda line: line.replace("3.3", "3.x3"), id="voltage_map value"),
    pytest.param("slew_derate_from_library", lambda line: line.replace("1;", "one;"), id="derate value"),
    pytest.param("temperature : 25", lambda line: line.replace("25", "hot"), id="operating temperature value"),
    pytest.param("current_unit", lambda line: line.replace('uA";', 'uA;'), id="quote left open"),
    pytest.param("voltage_map (iovdd", lambda line: line.replace("3.3", "inf"), id="voltage_map inf"),
    pytest.param("slew_derate_from_library", lambda line: line.replace("1;", "nan;"), id="derate nan"),
    pytest.param("temperature : 25", lambda line: line.replace("25", "-Infinity"), id="operating temperature -inf"),
]


@pytest.mark.parametrize("start, change", GARBLES)
def test_garbled_header_line_names_file_and_line(kit, tmp_path, start, change):
    path = tmp_path / "sg13g2_io_typ_garbled.lib"
    number = garble(kit.corner("typ").liberty, path, start, change)
    with pytest.raises(KitError) as failed:
        kitlib.header(kitlib.parse(path), path)
    print(f"  line {number}: {failed.value}")
    assert (failed.value.path, failed.value.line) == (path, number)
    assert str(failed.value).startswith(f"{path}:{number}: ")


# Garbled rows of a table

def out4ma_table(lines, kind="cell_rise"):
    """Index of the opening line of the first table of a kind in the Out4mA cell."""
    cell = next(index for index, line in enumerate(lines) if line.strip() == f"cell ({PAD}) {{")
    return next(index for index in range(cell, len(lines)) if lines[index].strip().startswith(f"{kind} ("))


def test_garbled_value_row_names_its_own_line(kit, tmp_path):
    from padmodels.checks import compare
    lines = kit.corner("typ").liberty.read_text().split("\n")
    opening = out4ma_table(lines)

    # Put a bad number at the front of the fifth value row
    rows = [index for index in range(opening, opening + 20) if lines[index].strip().startswith('"')]
    number = rows[4]
    lines[number] = lines[number].replace('"', '"1.2.3, ', 1)
    path = tmp_path / "sg13g2_io_typ_value_row.lib"
    path.write_text("\n".join(lines))
    print(f"  group opens on line {opening + 1}, bad value row on line {number + 1}")
    assert number - opening >= 5

    with pytest.raises(KitError) as failed:
        compare.read_tables(path, cells=[PAD])
    print(f"  {failed.value}")
    assert (failed.value.path, failed.value.line) == (path, number + 1)
    assert str(failed.value).startswith(f"{path}:{number + 1}: value row '1.2.3, ")
    assert "('1.2.3' is no number)" in str(failed.value)


def garbled_index(kit, tmp_path):
    """Copy of the typ library whose Out4mA cell_rise index_2 ends in a bad number, with two comment lines between
    it and the group's opening line. Returns the path and both line numbers."""
    lines = kit.corner("typ").liberty.read_text().split("\n")
    opening = out4ma_table(lines)
    lines[opening + 1:opening + 1] = ["          /* index of the load, in pF */", "          /* from the kit */"]
    number = next(index for index in range(opening, opening + 6) if lines[index].strip().startswith("index_2"))
    lines[number] = lines[number].replace('");', 'x");')
    path = tmp_path / "sg13g2_io_typ_index.lib"
    path.write_text("\n".join(lines))
    print(f"  group opens on line {opening + 1}, bad index_2 on line {number + 1}: {lines[number].strip()}")
    assert number - opening >= 4
    return path, opening + 1, number + 1


def read_grids(path):
    return kitlib.cell_facts(kitlib.parse(path), PAD, path)


def read_compared(path):
    from padmodels.checks import compare
    return compare.read_tables(path, cells=[PAD])


@pytest.mark.parametrize("reader", [read_grids, read_compared])
def test_garbled_index_names_its_own_line(kit, tmp_path, reader):
    path, opening, number = garbled_index(kit, tmp_path)
    with pytest.raises(KitError) as failed:
        reader(path)
    print(f"  {reader.__name__}: {failed.value}")
    assert (failed.value.path, failed.value.line) == (path, number)
    assert str(failed.value).startswith(f"{path}:{number}: index_2 '")
    assert "is not a list of numbers" in str(failed.value) and "x' is no number)" in str(failed.value)


@pytest.mark.parametrize("word", ["nan", "-NaN", "inf", "-Infinity", "1e999"])
@pytest.mark.parametrize("reader", [read_grids, read_compared])
def test_non_finite_index_names_its_own_line(kit, tmp_path, reader, word):
    lines = kit.corner("typ").liberty.read_text().split("\n")
    opening = out4ma_table(lines)
    number = next(index for index in range(opening, opening + 6) if lines[index].strip().startswith("index_1"))
    lines[number] = lines[number].replace('("', f'("{word}, ', 1)
    path = tmp_path / "sg13g2_io_typ_index.lib"
    path.write_text("\n".join(lines))
    with pytest.raises(KitError) as failed:
        reader(path)
    print(f"  {reader.__name__}: {failed.value}")
    assert (failed.value.path, failed.value.line) == (path, number + 1)
    assert f"holds {word!r}, which is not a finite number" in str(failed.value)


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_non_finite_value_names_its_own_line(kit, tmp_path, word):
    from padmodels.checks import compare
    lines = kit.corner("typ").liberty.read_text().split("\n")
    opening = out4ma_table(lines)
    number = [index for index in range(opening, opening + 20) if lines[index].strip().startswith('"')][2]
    lines[number] = lines[number].replace('"', f'"{word}, ', 1)
    path = tmp_path / "sg13g2_io_typ_value_row.lib"
    path.write_text("\n".join(lines))
    with pytest.raises(KitError) as failed:
        compare.read_tables(path, cells=[PAD])
    print(f"  {failed.value}")
    assert (failed.value.path, failed.value.line) == (path, number + 1)
    assert str(failed.value).startswith(f"{path}:{number + 1}: value row '{word}, ")
    assert f"holds {word!r}, which is not a finite number" in str(failed.value)


def test_numbers_of_plain_text_keep_the_given_line():
    print("  numbers() on text that parse() did not read")
    assert kitlib.numbers("0.1, 0.5 2.5") == [0.1, 0.5, 2.5]
    with pytest.raises(KitError) as failed:
        kitlib.numbers("0.1, 0.5x, 2.5y", "made_up.lib", 7)
    assert str(failed.value) == "made_up.lib:7: index '0.1, 0.5x, 2.5y' is not a list of numbers ('0.5x' is no number)"
    with pytest.raises(KitError) as failed:
        kitlib.numbers("0.1, 0.5, inf", "made_up.lib", 7)
    assert str(failed.value) == "made_up.lib:7: index '0.1, 0.5, inf' holds 'inf', which is not a finite number"


def test_parsed_values_keep_their_lines(tmp_path):
    print("  lines of the rows of a value group")
    path = tmp_path / "rows.lib"
    path.write_text('library (rows) {\n  table (t) {\n    index_1 ("1, 2");\n    values ( \\\n      "1, 2", \\\n'
                    '      "3, 4" \\\n    );\n  }\n}\n')
    table = kitlib.parse(path).first("table")
    rows = table.values("values")[0]
    assert rows == ["1, 2", "3, 4"] and [row.line for row in rows] == [5, 6]
    assert table.values("index_1")[0][0].attribute == "index_1"


# Facts read from the kit

def test_typ_header_facts(kit):
    header = kit.corner("typ").header
    assert header.name == "sg13g2_io_typ_1p2V_3p3V_25C"
    assert header.units == {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1uA",
                            "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1pW"}
    assert header.capacitive_load_unit == ["1", "pf"]
    assert header.time_scale() == pytest.approx(1e-9)
    assert header.capacitance_scale() == pytest.approx(1e-12)
    assert header.thresholds == {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
                                 "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
                                 "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 10,
                                 "slew_upper_threshold_pct_rise": 90, "slew_upper_threshold_pct_fall": 90}
    assert header.slew_derate == 1
    assert header.nominal == {"nom_process": 1, "nom_temperature": 25, "nom_voltage": 1.2}
    assert header.voltage_map == {"vdd": 1.2, "iovdd": 3.3, "iovss": 0, "vss": 0, "GND": 0}
    assert header.operating_conditions == ("sg13g2_io_typ_1p2V_3p3V_25C",
                                           {"process": 1, "temperature": 25, "voltage": 1.2})
    assert header.input_voltage["pad"]["vih"] == "3.3"
    assert header.output_voltage["core"]["voh"] == "1.2"


def test_typ_corner_supplies(kit):
    corner = kit.corner("typ")
    pad = kit.pad(PAD)
    assert corner.temperature == 25
    assert pad.swing("pad", corner) == (0, 3.3)
    assert pad.swing("c2p", corner) == (0, 1.2)


def test_out4ma_ports_and_grid(kit):
    pad = kit.pad(PAD)
    assert pad.ports == ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]
    assert pad.roles == {"vss": "supply", "vdd": "supply", "iovss": "supply", "iovdd": "supply",
                         "c2p": "data", "pad": "pad"}
    slews, loads = pad.grids[("c2p", "pad", "combinational")]
    print(f"  index_1 {slews}, index_2 {loads}")
    assert (len(slews), len(loads)) == (7, 6)
    assert slews == [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]
    assert loads == [1, 2, 3, 4, 7, 10]


@pytest.mark.parametrize("size", ["nan BY 80", "180 BY inf"])
def test_non_finite_lef_size_fails(kit, tmp_path, size):
    path = tmp_path / "sg13g2_io_size.lef"
    path.write_text(f"MACRO {PAD}\n  SIZE {size} ;\nEND {PAD}\n")
    with pytest.raises(KitError) as failed:
        kitlib.lef_area(path, PAD)
    print(f"  {failed.value}")
    assert (failed.value.path, failed.value.line) == (path, 2)
    assert "holds no finite numbers" in str(failed.value)


def test_out4ma_lef_area(kit):
    assert kitlib.lef_area(kit.path("lef"), PAD) == pytest.approx(14400)
    assert kit.pad(PAD).area == pytest.approx(14400)
