# Liberty writer round trip

import dataclasses
import re

import pytest

from padmodels import kitlib, liberty
from padmodels.characterise import Result
from padmodels.errors import KitError
from padmodels.liberty import LibertyError
from padmodels.tables import ArcTables, TableError

PAD = "sg13g2_IOPadOut4mA"
CAPACITANCE = {"rise_capacitance": 0.01234, "fall_capacitance": 0.01256, "capacitance": 0.01245}
# Give each table its own offset, so that tables swapped by the writer do not read back equal
OFFSETS = {"cell_rise": 1.0, "rise_transition": 2.0, "cell_fall": 3.0, "fall_transition": 4.0}


def made_up_tables(slews, loads):
    return {name: [[round(offset + 0.1 * row + 0.01 * column + 0.0001 * row * column, 6)
                    for column in range(len(loads))] for row in range(len(slews))]
            for name, offset in OFFSETS.items()}


@pytest.fixture
def written(kit, tmp_path):
    corner, pad = kit.corner("typ"), kit.pad(PAD)
    slews, loads = pad.grids[("c2p", "pad", "combinational")]
    arc = ArcTables("c2p", "pad", "combinational", "positive_unate", list(slews), list(loads),
                    made_up_tables(slews, loads))
    result = Result(pad, corner, [arc], {"c2p": dict(CAPACITANCE)}, {"pad": "c2p"}, 5e-9, len(slews) * len(loads),
                    1.0)
    path = liberty.write(result, tmp_path / "typ" / f"{PAD}.lib", "test run", ["made-up tables for a test"])
    return result, path


def test_header_round_trips(written):
    result, path = written
    found = kitlib.header(kitlib.parse(path), path)
    expected = result.corner.header
    for field in dataclasses.fields(expected):
        if field.name not in ("path", "name", "input_voltage", "output_voltage"):
            assert getattr(found, field.name) == getattr(expected, field.name), field.name
    assert found.name == f"{PAD}_typ"
    assert found.input_voltage == {"core": {"vih": "1.2", "vil": "0", "vimax": "1.2", "vimin": "0"}}
    assert found.output_voltage == {"pad": {"voh": "3.3", "vol": "0", "vomax": "3.3", "vomin": "0"}}


def test_cell_round_trips(written):
    result, path = written
    pad = result.pad
    library = kitlib.parse(path)
    facts = kitlib.cell_facts(library, PAD, path)
    assert facts.pg_pins == pad.supplies
    assert facts.directions == {"c2p": "input", "pad": "output"}
    assert facts.grids == {("c2p", "pad", "combinational"): tuple(pad.grids[("c2p", "pad", "combinational")])}

    cell = library.first("cell", PAD)
    assert float(cell.attributes["area"]) == pytest.approx(14400)
    assert cell.attributes["pad_cell"] == "true"
    for pin in cell.all("pin"):
        assert (pin.attributes["related_power_pin"], pin.attributes["related_ground_pin"]) == pad.levels[pin.name]
    c2p, pin = cell.first("pin", "c2p"), cell.first("pin", "pad")
    assert {key: float(c2p.attributes[key]) for key in CAPACITANCE} == CAPACITANCE
    assert pin.attributes["function"] == "c2p"
    assert pin.attributes["is_pad"] == "true"


def test_tables_round_trip(written):
    result, path = written
    arc = result.arcs[0]
    timing = kitlib.parse(path).first("cell", PAD).first("pin", "pad").first("timing")
    assert timing.attributes["related_pin"] == "c2p"
    assert timing.attributes["timing_sense"] == "positive_unate"
    assert timing.attributes["timing_type"] == "combinational"
    for name, rows in arc.tables.items():
        table = timing.first(name)
        found = [kitlib.numbers(row) for row in table.values("values")[0]]
        print(f"  {name}: {len(found)} by {len(found[0])}")
        assert found == rows, name


def test_three_state_pad_round_trips(kit, tmp_path):
    corner, pad = kit.corner("typ"), kit.pad("sg13g2_IOPadInOut30mA")
    slews, loads = pad.grids[("c2p", "pad", "combinational")]
    receive_slews, receive_loads = pad.grids[("pad", "p2c", "combinational")]
    arcs = [ArcTables("c2p", "pad", "combinational", "positive_unate", list(slews), list(loads),
                      made_up_tables(slews, loads)),
            ArcTables("c2p_en", "pad", "three_state_enable", "positive_unate", list(slews), list(loads),
                      made_up_tables(slews, loads)),
            ArcTables("c2p_en", "pad", "three_state_disable", "negative_unate", list(slews), list(loads),
                      made_up_tables(slews, loads)),
            ArcTables("pad", "p2c", "combinational", "positive_unate", list(receive_slews), list(receive_loads),
                      made_up_tables(receive_slews, receive_loads), when="c2p & !c2p_en",
                      sdf_cond="c2p == 1'b1 && c2p_en == 1'b0")]
    result = Result(pad, corner, arcs, {"pad": dict(CAPACITANCE)}, {"pad": "c2p", "p2c": "pad"}, 5e-9, 1, 1.0,
                    three_state={"pad": "!c2p_en"}, directions={"pad": "inout"})
    path = liberty.write(result, tmp_path / "typ" / "inout.lib", "test run")
    library = kitlib.parse(path)
    cell = library.first("cell", pad.name)
    print("  templates:", [group.name for group in library.all("lu_table_template")])
    assert [group.name for group in library.all("lu_table_template")] == [
        "padmodels_7x6_c2p_pad_combinational", "padmodels_7x6_c2p_en_pad_three_state_enable",
        "padmodels_7x6_c2p_en_pad_three_state_disable", "padmodels_7x6_pad_p2c_combinational"]
    pin = cell.first("pin", "pad")
    assert pin.attributes["direction"] == "inout"
    assert pin.attributes["three_state"].strip('"') == "!c2p_en"
    assert cell.first("pin", "p2c").attributes["direction"] == "output"
    kinds = {timing.attributes["timing_type"]: timing for timing in pin.all("timing")}
    assert set(kinds) == {"combinational", "three_state_enable", "three_state_disable"}
    receive = cell.first("pin", "p2c").first("timing")
    assert receive.attributes["when"].strip('"') == "c2p & !c2p_en"
    assert receive.attributes["sdf_cond"].strip('"') == "c2p == 1'b1 && c2p_en == 1'b0"


def test_refined_arcs_take_their_own_templates_and_list_the_added_points(kit, tmp_path):
    print("liberty: an enable and a disable arc refined apart, one edge of the disable left out")
    corner, pad = kit.corner("typ"), kit.pad("sg13g2_IOPadTriOut4mA")
    slews, loads = pad.grids[("c2p", "pad", "combinational")]
    enable_slews = sorted(slews + [1.88])
    disable_loads = sorted(loads + [1.5, 8.5])
    enable = ArcTables("c2p_en", "pad", "three_state_enable", "positive_unate", enable_slews, list(loads),
                       made_up_tables(enable_slews, loads), added_1=[1.88], refined="refine test")
    tables = made_up_tables(slews, disable_loads)
    del tables["cell_rise"], tables["rise_transition"]
    disable = ArcTables("c2p_en", "pad", "three_state_disable", "negative_unate", list(slews), disable_loads, tables,
                        added_2=[1.5, 8.5], refined="refine test",
                        left_out=[{"ratio": 0.61, "table": "cell_rise", "index_1": 0.652, "index_2": 2.6}])
    result = Result(pad, corner, [enable, disable], {}, {"pad": "c2p"}, 5e-9, 1, 1.0,
                    three_state={"pad": "!c2p_en"})
    path = liberty.write(result, tmp_path / "typ" / "refined.lib", "test run")
    text = path.read_text()
    library = kitlib.parse(path)
    templates = {group.name: group for group in library.all("lu_table_template")}
    print("  templates:", list(templates))
    assert list(templates) == ["padmodels_8x6_c2p_en_pad_three_state_enable",
                               "padmodels_7x8_c2p_en_pad_three_state_disable"]
    assert "(run refine test), which added index_1 1.88 and index_2 none" in text
    assert "which added index_1 none and index_2 1.5, 8.5" in text
    assert "Left out: cell_rise and rise_transition of c2p_en to pad three_state_disable" in text
    timing = [group for group in library.first("cell", pad.name).first("pin", "pad").all("timing")
              if group.attributes["timing_type"] == "three_state_disable"][0]
    assert timing.first("cell_rise") is None and timing.first("cell_fall") is not None


def inout_result(kit, corner=None, pad=None, arcs=None):
    """sg13g2_IOPadInOut30mA with made-up tables on the kit's typ grids."""
    corner, pad = corner or kit.corner("typ"), pad or kit.pad("sg13g2_IOPadInOut30mA")
    if arcs is None:
        arcs = [ArcTables(related, pin, kind, "negative_unate" if kind == "three_state_disable" else "positive_unate",
                          list(slews), list(loads), made_up_tables(slews, loads))
                for (related, pin, kind), (slews, loads) in pad.grids.items()]
    return Result(pad, corner, arcs, {"pad": dict(CAPACITANCE)}, {"pad": "c2p", "p2c": "pad"}, 5e-9, 1, 1.0,
                  three_state={"pad": "!c2p_en"}, directions={"pad": "inout"})


def levels(library, kind):
    return {group.name: {key: float(value) for key, value in group.attributes.items()}
            for group in library.all(kind)}


def test_bidirectional_pad_names_both_voltage_groups(kit, tmp_path):
    path = liberty.write(inout_result(kit), tmp_path / "typ" / "inout.lib", "test run")
    cell = kitlib.parse(path).first("cell", "sg13g2_IOPadInOut30mA")
    named = {pin.name: {kind: pin.attributes.get(kind) for kind in ("input_voltage", "output_voltage")}
             for pin in cell.all("pin")}
    print("liberty: voltage groups of each pin", named)
    assert named == {"p2c": {"input_voltage": None, "output_voltage": "core"},
                     "c2p": {"input_voltage": "core", "output_voltage": None},
                     "c2p_en": {"input_voltage": "core", "output_voltage": None},
                     "pad": {"input_voltage": "pad", "output_voltage": "pad"}}


def test_voltage_groups_take_the_fast_supplies(kit, tmp_path):
    corner = kit.corner("fast")
    path = liberty.write(inout_result(kit, corner), tmp_path / "fast" / "inout.lib", "test run")
    library = kitlib.parse(path)
    print("liberty: fast voltage_map", corner.header.voltage_map)
    assert levels(library, "input_voltage") == {"pad": {"vih": 3.6, "vil": 0, "vimax": 3.6, "vimin": 0},
                                                "core": {"vih": 1.32, "vil": 0, "vimax": 1.32, "vimin": 0}}
    assert levels(library, "output_voltage") == {"pad": {"voh": 3.6, "vol": 0, "vomax": 3.6, "vomin": 0},
                                                 "core": {"voh": 1.32, "vol": 0, "vomax": 1.32, "vomin": 0}}


def test_voltage_groups_follow_a_voltage_map_whose_rails_all_differ(kit, tmp_path):
    print("liberty: iovdd 2.97, vdd 1.11, iovss 0.029 and vss 0.013 V")
    typ = kit.corner("typ")
    rails = {"vdd": 1.11, "iovdd": 2.97, "iovss": 0.029, "vss": 0.013, "GND": 0.0}
    corner = dataclasses.replace(typ, header=dataclasses.replace(typ.header, voltage_map=rails))
    library = kitlib.parse(liberty.write(inout_result(kit, corner), tmp_path / "inout.lib", "test run"))
    assert levels(library, "input_voltage") == {"pad": {"vih": 2.97, "vil": 0.029, "vimax": 2.97, "vimin": 0.029},
                                                "core": {"vih": 1.11, "vil": 0.013, "vimax": 1.11, "vimin": 0.013}}
    assert levels(library, "output_voltage") == {
        "pad": {"voh": 2.97, "vol": 0.029, "vomax": 2.97, "vomin": 0.029},
        "core": {"voh": 1.11, "vol": 0.013, "vomax": 1.11, "vomin": 0.013}}


@pytest.mark.parametrize("group", [{"vih": "2.0", "vil": "0", "vimax": "3.3", "vimin": "0"},
                                   {"vih": "3.3", "vil": "0.8", "vimax": "3.3", "vimin": "0"},
                                   {"vih": "3.3", "vil": "0", "vimax": "3.3"},
                                   {"vih": "VDD", "vil": "0", "vimax": "3.3", "vimin": "0"}])
def test_a_kit_group_with_levels_inside_its_rails_fails(kit, tmp_path, group):
    print(f"liberty: kit input_voltage pad {group}")
    typ = kit.corner("typ")
    groups = {**typ.header.input_voltage, "pad": group}
    corner = dataclasses.replace(typ, header=dataclasses.replace(typ.header, input_voltage=groups))
    with pytest.raises(LibertyError, match="input_voltage pad of"):
        liberty.write(inout_result(kit, corner), tmp_path / "inout.lib", "test run")


def test_a_group_that_no_written_pin_names_is_left_out(written):
    print("liberty: sg13g2_IOPadOut4mA names input_voltage core and output_voltage pad only")
    _, path = written
    library = kitlib.parse(path)
    assert [group.name for group in library.all("input_voltage")] == ["core"]
    assert [group.name for group in library.all("output_voltage")] == ["pad"]


def c2p_naming_the_pad_group(kit, levels_of_c2p):
    pad = kit.pad("sg13g2_IOPadInOut30mA")
    return dataclasses.replace(pad, voltages={**pad.voltages, "c2p": {"input_voltage": "pad"}},
                               levels={**pad.levels, "c2p": levels_of_c2p})


def test_a_group_named_by_two_pins_of_one_supply_is_written(kit, tmp_path):
    print("liberty: c2p on iovdd/iovss names input_voltage pad with the pad pin")
    pad = c2p_naming_the_pad_group(kit, ("iovdd", "iovss"))
    library = kitlib.parse(liberty.write(inout_result(kit, pad=pad), tmp_path / "inout.lib", "test run"))
    assert levels(library, "input_voltage")["pad"] == {"vih": 3.3, "vil": 0, "vimax": 3.3, "vimin": 0}


@pytest.mark.parametrize("levels_of_c2p", [("vdd", "vss"), ("vdd", "iovss"), ("iovdd", "vss")])
def test_a_group_named_by_pins_of_two_supplies_fails(kit, tmp_path, levels_of_c2p):
    print(f"liberty: c2p on {levels_of_c2p[0]}/{levels_of_c2p[1]} names input_voltage pad with the pad pin")
    pad = c2p_naming_the_pad_group(kit, levels_of_c2p)
    path = tmp_path / "inout.lib"
    with pytest.raises(LibertyError, match="input_voltage pad is named by pin"):
        liberty.write(inout_result(kit, pad=pad), path, "test run")
    assert not path.exists()


def test_a_group_that_the_header_does_not_declare_fails(kit, tmp_path):
    print("liberty: p2c names output_voltage core_output, which no header declares")
    pad = kit.pad("sg13g2_IOPadInOut30mA")
    pad = dataclasses.replace(pad, voltages={**pad.voltages, "p2c": {"output_voltage": "core_output"}})
    with pytest.raises(LibertyError, match="does not declare"):
        liberty.write(inout_result(kit, pad=pad), tmp_path / "inout.lib", "test run")


def test_a_supply_missing_from_voltage_map_fails(kit, tmp_path):
    print("liberty: a voltage_map without iovdd")
    typ = kit.corner("typ")
    rails = {name: volts for name, volts in typ.header.voltage_map.items() if name != "iovdd"}
    corner = dataclasses.replace(typ, header=dataclasses.replace(typ.header, voltage_map=rails))
    with pytest.raises(KitError, match="voltage_map has no iovdd"):
        liberty.write(inout_result(kit, corner), tmp_path / "inout.lib", "test run")


def limit_arcs(pad, extra_load, extra_slew):
    """The enable arc's index reaches a load and a slew that the other arcs' don't."""
    arcs = []
    for (related, pin, kind), (slews, loads) in pad.grids.items():
        slews, loads = list(slews), list(loads)
        if kind == "three_state_enable":
            slews, loads = slews + [extra_slew], loads + [extra_load]
        sense = "negative_unate" if kind == "three_state_disable" else "positive_unate"
        arcs.append(ArcTables(related, pin, kind, sense, slews, loads, made_up_tables(slews, loads)))
    return arcs


@pytest.mark.parametrize("order", ["written order", "reversed"])
def test_limits_are_the_largest_of_the_arcs_on_each_pin(kit, tmp_path, order):
    pad = kit.pad("sg13g2_IOPadInOut30mA")
    arcs = limit_arcs(pad, 12.5, 3.25)
    if order == "reversed":
        arcs.reverse()
    print(f"liberty: arcs in {order}: {[arc.kind for arc in arcs]}")
    library = kitlib.parse(liberty.write(inout_result(kit, pad=pad, arcs=arcs), tmp_path / "inout.lib", "test run"))
    cell = library.first("cell", pad.name)
    found = {pin.name: {key: float(pin.attributes[key]) for key in ("max_capacitance", "max_transition")
                        if key in pin.attributes} for pin in cell.all("pin")}
    print("  limits:", found)
    assert found == {"p2c": {"max_capacitance": 0.24}, "c2p": {"max_transition": 2.5},
                     "c2p_en": {"max_transition": 3.25}, "pad": {"max_capacitance": 12.5, "max_transition": 3.5}}

    # Same numbers as the index of the arcs that hold them, so in the library's own units
    template = library.first("lu_table_template", "padmodels_8x7_c2p_en_pad_three_state_enable")
    assert kitlib.numbers(template.values("index_1")[0][0])[-1] == found["c2p_en"]["max_transition"]
    assert kitlib.numbers(template.values("index_2")[0][0])[-1] == found["pad"]["max_capacitance"]


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_limits_take_the_greater_of_two_unequal_ranges(kit, order):
    slews, loads = [0.1, 1.0], [1.0, 4.0]
    narrow = ArcTables("c2p_en", "pad", "three_state_disable", "negative_unate", slews, loads,
                       made_up_tables(slews, loads))
    wide = ArcTables("c2p_en", "pad", "three_state_enable", "positive_unate", slews + [1.5], loads + [6.0],
                     made_up_tables(slews + [1.5], loads + [6.0]))
    arcs = [wide, narrow] if order == "larger first" else [narrow, wide]
    capacitance, transition = liberty.limits(arcs)
    print(f"liberty: {order}: {capacitance}, {transition}")
    assert capacitance == {"pad": 6.0}
    assert transition == {"c2p_en": 1.5}


@pytest.mark.parametrize("empty", ["index_1", "index_2"])
def test_an_arc_with_an_empty_index_fails(kit, tmp_path, empty):
    print(f"liberty: c2p to pad with an empty {empty}")
    pad = kit.pad(PAD)
    slews, loads = pad.grids[("c2p", "pad", "combinational")]
    arc = ArcTables("c2p", "pad", "combinational", "positive_unate", list(slews), list(loads), {})
    setattr(arc, empty, [])
    result = Result(pad, kit.corner("typ"), [arc], {}, {"pad": "c2p"}, 5e-9, 1, 1.0)
    with pytest.raises(LibertyError, match=f"empty {empty}"):
        liberty.write(result, tmp_path / "empty.lib", "test run")
    assert not (tmp_path / "empty.lib").exists()


def test_a_table_that_does_not_fit_its_index_fails(kit, tmp_path):
    print("liberty: a cell_fall table one row short")
    pad = kit.pad(PAD)
    slews, loads = pad.grids[("c2p", "pad", "combinational")]
    tables = made_up_tables(slews, loads)
    tables["cell_fall"].pop()
    arc = ArcTables("c2p", "pad", "combinational", "positive_unate", list(slews), list(loads), tables)
    result = Result(pad, kit.corner("typ"), [arc], {}, {"pad": "c2p"}, 5e-9, 1, 1.0)
    with pytest.raises(TableError, match="cell_fall"):
        liberty.write(result, tmp_path / "short.lib", "test run")


RECIPE = {"liberty_comment": "common text", "corner_comment": {"typ": "typ text", "slow": "slow text"}}


def test_recipe_comment_is_the_common_text_and_the_corner_own():
    print("liberty: recipe comment at typ and slow")
    assert liberty.recipe_comments(RECIPE, "typ") == ["common text", "typ text"]
    assert liberty.recipe_comments(RECIPE, "slow") == ["common text", "slow text"]
    assert liberty.recipe_comments({}, "typ") == []


@pytest.mark.parametrize("recipe", [
    {"liberty_comment": "common text"},
    RECIPE,
    {"liberty_comment": "common text", "corner_comment": "fast text"},
    {"liberty_comment": 3, "corner_comment": {"fast": "fast text"}},
    {"liberty_comment": "common text", "corner_comment": {"fast": ["fast text"]}},
])
def test_a_recipe_without_a_text_for_the_corner_fails(recipe):
    print(f"liberty: recipe {recipe} at fast")
    with pytest.raises(LibertyError):
        liberty.recipe_comments(recipe, "fast")


def test_the_slow_library_cites_no_run_made_only_at_typ_and_fast(kit, tmp_path):
    text = {}
    for name in kit.corners:
        comments = liberty.recipe_comments(kit.data["recipe"], name)
        path = liberty.write(inout_result(kit, kit.corner(name)), tmp_path / name / "inout.lib", "test run", comments)
        text[name] = " ".join(path.read_text().split("*/")[0].split())
        print(f"liberty: {name} header comment cites {sorted(set(re.findall(r'run convergence[^)]*', text[name])))}")
    assert "convergence InOut30mA 2026-12-22" not in text["slow"]
    assert "run convergence 2026-12-22" in text["slow"]
    for name in ("typ", "fast"):
        assert "run convergence InOut30mA 2026-12-22" in text[name]
    for name in kit.corners:
        assert f"At {name} " in text[name]
        assert all(f"At {other} " not in text[name] for other in kit.corners if other != name)
