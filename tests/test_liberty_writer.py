# Liberty writer round trip

import dataclasses

import pytest

from padmodels import kitlib, liberty
from padmodels.characterise import Result
from padmodels.tables import ArcTables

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
        if field.name not in ("path", "name"):
            assert getattr(found, field.name) == getattr(expected, field.name), field.name
    assert found.name == f"{PAD}_typ"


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
