# Arcs whose tables refinement left out, in the Liberty writer, its limits, default arcs and OpenSTA

import dataclasses
import itertools

import pytest

from padmodels import arcs as arcs_module
from padmodels import kitlib, liberty
from padmodels.arcs import ArcError, check_default, default_arc
from padmodels.characterise import Result, index_lines
from padmodels.liberty import LibertyError
from padmodels.tables import ArcTables

from test_liberty_limits import sta
from test_liberty_writer import CAPACITANCE, made_up_tables

INOUT, OUT = "sg13g2_IOPadInOut30mA", "sg13g2_IOPadOut4mA"
# The kit's typ grid of every sg13g2 driver arc, and of the receive arc
SLEWS = [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]
LOADS = [1.0, 2.0, 3.0, 4.0, 7.0, 10.0]
RECEIVE_SLEWS = [0.12, 0.24, 0.48, 0.6, 1.2, 2.4, 3.5]
RECEIVE_LOADS = [0.024, 0.048, 0.096, 0.144, 0.192, 0.24]
# Each pad arc reaches its own largest load and slew: the enable arc, left out in these cases, reaches furthest,
# the disable arc next and the data arc least, so a limit taken from the wrong arc reads differently
ENABLE_LOAD, ENABLE_SLEW = 12.5, 3.25
DISABLE_LOAD, DISABLE_SLEW = 11.0, 2.75
RISE_RECORD = {"ratio": 0.61, "table": "cell_rise", "index_1": 0.652, "index_2": 2.6}
FALL_RECORD = {"ratio": 0.74, "table": "fall_transition", "index_1": 1.876, "index_2": 8.2}


def left_out(arc, records=(RISE_RECORD, FALL_RECORD)):
    """The arc as refinement leaves it once both edges miss: its records kept, its tables gone."""
    return dataclasses.replace(arc, tables={}, left_out=[dict(record) for record in records])


def one_edge_left_out(arc):
    tables = {name: rows for name, rows in arc.tables.items() if name not in ("cell_rise", "rise_transition")}
    return dataclasses.replace(arc, tables=tables, left_out=[dict(RISE_RECORD)])


def made_arc(related, pin, kind, slews, loads, **changes):
    sense = "negative_unate" if kind == "three_state_disable" else "positive_unate"
    return ArcTables(related, pin, kind, sense, list(slews), list(loads), made_up_tables(slews, loads), **changes)


def inout_arcs():
    """{kind name: arc} of sg13g2_IOPadInOut30mA, the enable and disable arcs past the kit's grid."""
    return {"data": made_arc("c2p", "pad", "combinational", SLEWS, LOADS),
            "enable": made_arc("c2p_en", "pad", "three_state_enable", SLEWS + [ENABLE_SLEW], LOADS + [ENABLE_LOAD]),
            "disable": made_arc("c2p_en", "pad", "three_state_disable", SLEWS + [DISABLE_SLEW],
                                LOADS + [DISABLE_LOAD]),
            "receive": made_arc("pad", "p2c", "combinational", RECEIVE_SLEWS, RECEIVE_LOADS)}


def inout_result(kit, arcs):
    return Result(kit.pad(INOUT), kit.corner("typ"), list(arcs), {"pad": dict(CAPACITANCE)},
                  {"pad": "c2p", "p2c": "pad"}, 5e-9, 1, 1.0, three_state={"pad": "!c2p_en"},
                  directions={"pad": "inout"})


def out_result(kit, arc):
    return Result(kit.pad(OUT), kit.corner("typ"), [arc], {"c2p": dict(CAPACITANCE)}, {"pad": "c2p"}, 5e-9, 1, 1.0)


def timings(library, cell):
    return [(pin.name, timing.attributes["related_pin"].strip('"'), timing.attributes["timing_type"],
             timing.attributes.get("when", "").strip('"'), sorted(group.kind for group in timing.groups))
            for pin in library.first("cell", cell).all("pin") for timing in pin.all("timing")]


def pin_limits(library, cell):
    return {pin.name: {key: float(pin.attributes[key]) for key in ("max_capacitance", "max_transition")
                       if key in pin.attributes} for pin in library.first("cell", cell).all("pin")}


def header(path):
    return " ".join(path.read_text().split("*/")[0].split())


FOUR = sorted(liberty.TABLES)


# An arc left out whole

@pytest.mark.parametrize("order", ["left-out arc first", "left-out arc last"])
def test_an_arc_left_out_whole_is_absent_and_gives_no_limit(kit, tmp_path, order):
    made = inout_arcs()
    made["enable"] = left_out(made["enable"])
    arcs = [made["enable"], made["data"], made["disable"], made["receive"]]
    if order == "left-out arc last":
        arcs = arcs[1:] + arcs[:1]
    print(f"liberty: {order}, enable arc left out whole; it reaches {ENABLE_LOAD} pF and {ENABLE_SLEW} ns")
    path = liberty.write(inout_result(kit, arcs), tmp_path / "typ" / "inout.lib", "test run")
    library = kitlib.parse(path)

    # No timing group and no template of the enable arc; the others with all four tables
    found = timings(library, INOUT)
    print("  timing groups:", [(pin, related, kind) for pin, related, kind, _, _ in found])
    assert sorted(found) == sorted([("pad", "c2p", "combinational", "", FOUR),
                                    ("pad", "c2p_en", "three_state_disable", "", FOUR),
                                    ("p2c", "pad", "combinational", "", FOUR)])
    templates = [group.name for group in library.all("lu_table_template")]
    assert not any("three_state_enable" in name for name in templates), templates

    # The limits come from the disable arc, which reaches past the data arc but not as far as the enable arc
    limits = pin_limits(library, INOUT)
    print("  limits:", limits)
    assert limits == {"p2c": {"max_capacitance": 0.24}, "c2p": {"max_transition": 2.5},
                      "c2p_en": {"max_transition": DISABLE_SLEW},
                      "pad": {"max_capacitance": DISABLE_LOAD, "max_transition": 3.5}}

    # The header still names both edges as left out, and says that the arc is not written
    text = header(path)
    assert ("Left out: cell_rise and rise_transition of c2p_en to pad three_state_enable, because bilinear "
            "interpolation misses cell_rise by 0.610 of the bound at 0.652, 2.6") in text
    assert ("Left out: cell_fall and fall_transition of c2p_en to pad three_state_enable, because bilinear "
            "interpolation misses fall_transition by 0.740 of the bound at 1.876, 8.2") in text
    assert ("Arc c2p_en to pad three_state_enable is left out whole, since both of its edges are left out: this "
            "library has no timing group for it and takes no max_capacitance or max_transition from it.") in text
    assert text.count("is left out whole") == 1
    assert "Index of c2p_en to pad three_state_enable:" in text
    for line in index_lines(made["enable"]):
        assert f"{line[0].upper()}{line[1:]}." in text


@pytest.mark.parametrize("arcs_order", list(itertools.permutations(range(3))))
def test_limits_take_the_largest_of_the_written_arcs_in_every_order(arcs_order):
    made = inout_arcs()
    pad_arcs = [left_out(made["enable"]), made["disable"], made["data"]]
    ordered = [pad_arcs[number] for number in arcs_order]
    capacitance, transition = liberty.limits(ordered)
    print(f"liberty: limits of {[arc.kind for arc in ordered]}: {capacitance}, {transition}")
    assert capacitance == {"pad": DISABLE_LOAD}
    assert transition == {"c2p": 2.5, "c2p_en": DISABLE_SLEW}


@pytest.mark.parametrize("order", ["wide arc first", "wide arc last"])
def test_limits_of_unequal_written_arcs_are_the_larger_beside_a_left_out_one(order):
    made = inout_arcs()
    narrow = made["data"]
    wide = made_arc("c2p", "pad", "combinational", SLEWS + [2.6], LOADS + [10.5], when="c2p_en",
                    sdf_cond="c2p_en == 1'b1")
    furthest = left_out(made_arc("c2p", "pad", "combinational", SLEWS + [4.0], LOADS + [20.0], when="!c2p_en",
                                 sdf_cond="c2p_en == 1'b0"))
    arcs = [wide, furthest, narrow] if order == "wide arc first" else [narrow, furthest, wide]
    capacitance, transition = liberty.limits(arcs)
    print(f"liberty: {order}: {capacitance}, {transition}")
    assert capacitance == {"pad": 10.5}
    assert transition == {"c2p": 2.6}


def test_a_pin_whose_every_arc_is_left_out_keeps_its_pin_group(kit, tmp_path):
    print(f"liberty: the one arc of {OUT} left out whole")
    arc = left_out(made_arc("c2p", "pad", "combinational", SLEWS, LOADS))
    path = liberty.write(out_result(kit, arc), tmp_path / "typ" / "out.lib", "test run")
    library = kitlib.parse(path)
    cell = library.first("cell", OUT)
    pad, c2p = cell.first("pin", "pad"), cell.first("pin", "c2p")
    print("  pad pin:", pad.attributes)
    print("  c2p pin:", c2p.attributes)
    assert timings(library, OUT) == []
    assert list(library.all("lu_table_template")) == []
    assert (pad.attributes["direction"], pad.attributes["is_pad"], pad.attributes["function"].strip('"')) == \
        ("output", "true", "c2p")
    assert c2p.attributes["direction"] == "input"
    assert {key: float(c2p.attributes[key]) for key in CAPACITANCE} == CAPACITANCE
    assert pin_limits(library, OUT) == {"c2p": {}, "pad": {}}
    assert "Arc c2p to pad combinational is left out whole" in header(path)
    lines = sta("read.tcl", liberty=path)
    assert lines == [f"liberty_limits: read {path}"]


def test_a_receive_arc_left_out_whole_leaves_its_output_pin_without_timing(kit, tmp_path):
    print("liberty: the conditional receive arc left out whole")
    made = inout_arcs()
    made["receive"] = left_out(dataclasses.replace(made["receive"], when="!c2p_en", sdf_cond="c2p_en == 1'b0"))
    path = liberty.write(inout_result(kit, made.values()), tmp_path / "typ" / "inout.lib", "test run")
    library = kitlib.parse(path)
    p2c = library.first("cell", INOUT).first("pin", "p2c")
    assert (p2c.attributes["direction"], p2c.attributes["function"].strip('"')) == ("output", "pad")
    assert list(p2c.all("timing")) == []
    limits = pin_limits(library, INOUT)
    print("  limits:", limits)
    assert limits["p2c"] == {} and limits["pad"] == {"max_capacitance": ENABLE_LOAD}
    assert 'Arc pad to p2c combinational when "!c2p_en" is left out whole' in header(path)
    assert sta("read.tcl", liberty=path) == [f"liberty_limits: read {path}"]


# An arc with one edge left out

def test_an_arc_with_one_edge_left_out_keeps_the_other_edge_and_its_limits(kit, tmp_path):
    print("liberty: the enable arc without its rise edge")
    made = inout_arcs()
    made["enable"] = one_edge_left_out(made["enable"])
    path = liberty.write(inout_result(kit, made.values()), tmp_path / "typ" / "inout.lib", "test run")
    library = kitlib.parse(path)
    found = {(related, kind): tables for _, related, kind, _, tables in timings(library, INOUT)}
    assert found[("c2p_en", "three_state_enable")] == ["cell_fall", "fall_transition"]
    assert found[("c2p_en", "three_state_disable")] == FOUR
    limits = pin_limits(library, INOUT)
    print("  limits:", limits)
    assert limits["pad"]["max_capacitance"] == ENABLE_LOAD
    assert limits["c2p_en"]["max_transition"] == ENABLE_SLEW
    text = header(path)
    assert "Left out: cell_rise and rise_transition of c2p_en to pad three_state_enable" in text
    assert "cell_fall and fall_transition of c2p_en to pad three_state_enable" not in text
    assert "left out whole" not in text
    timing = [group for group in library.first("cell", INOUT).first("pin", "pad").all("timing")
              if group.attributes["timing_type"] == "three_state_enable"][0]
    written = [kitlib.numbers(row) for row in timing.first("cell_fall").values("values")[0]]
    assert written == made["enable"].tables["cell_fall"]
    assert sta("read.tcl", liberty=path) == [f"liberty_limits: read {path}"]


# OpenSTA

@pytest.mark.parametrize("case", ["enable", "disable", "data", "receive", "enable and disable"])
def test_opensta_reads_a_library_with_arcs_left_out_whole_without_a_warning(kit, tmp_path, case):
    made = inout_arcs()
    for name in case.split(" and "):
        made[name] = left_out(made[name])
    path = liberty.write(inout_result(kit, made.values()), tmp_path / "typ" / "inout.lib", "test run")
    print(f"sta: reading {INOUT} with the {case} arc left out whole")
    assert sta("read.tcl", liberty=path) == [f"liberty_limits: read {path}"]


def test_the_read_catches_a_timing_group_without_tables(kit, tmp_path, monkeypatch):
    print("sta: the writer as it was, with a timing group for the arc left out whole")
    made = inout_arcs()
    made["enable"] = left_out(made["enable"])
    monkeypatch.setattr(liberty, "written_arcs", lambda arcs: list(arcs))
    path = liberty.write(inout_result(kit, made.values()), tmp_path / "typ" / "inout.lib", "test run")
    with pytest.raises(AssertionError, match="no table models found in timing group"):
        sta("read.tcl", liberty=path)


# Garbled or missing input

@pytest.mark.parametrize("change, message", [
    (dict(tables={}), "holds no table and no left-out record says why"),
    (dict(tables={}, left_out=[RISE_RECORD]), "leave out only cell_rise, rise_transition; cell_fall, "
     "fall_transition is neither held nor left out"),
    (dict(left_out=[RISE_RECORD]), "holds cell_rise, rise_transition, which its left-out records leave out"),
    (dict(tables="drop rise_transition"), "holds cell_rise without the other table of its rise edge"),
    (dict(tables="drop rise edge"), "holds neither cell_rise nor rise_transition, and no left-out record"),
    (dict(tables="add cell_middle"), "holds cell_middle, which is none of the tables"),
    (dict(tables={}, left_out=[{**RISE_RECORD, "table": "cell_middle"}, FALL_RECORD]), "names none of the tables"),
    (dict(tables={}, left_out=[{"ratio": 0.7}, FALL_RECORD]), "names none of the tables"),
    (dict(tables={}, left_out=["cell_rise", FALL_RECORD]), "names none of the tables"),
    (dict(tables={}, left_out=None), "are not a list"),
    (dict(tables={}, left_out=RISE_RECORD), "are not a list"),
])
def test_an_arc_whose_tables_and_records_disagree_fails(kit, tmp_path, change, message):
    arc = made_arc("c2p", "pad", "combinational", SLEWS, LOADS)
    tables = change.get("tables")
    if isinstance(tables, str):
        held = dict(arc.tables)
        if tables == "drop rise_transition":
            del held["rise_transition"]
        elif tables == "drop rise edge":
            del held["cell_rise"], held["rise_transition"]
        else:
            held["cell_middle"] = held["cell_rise"]
        change = {**change, "tables": held}
    arc = dataclasses.replace(arc, **change)
    print(f"liberty: tables {sorted(arc.tables)}, left out {arc.left_out!r}")
    path = tmp_path / "garbled.lib"
    with pytest.raises(LibertyError, match=message):
        liberty.write(out_result(kit, arc), path, "test run")
    assert not path.exists()
    with pytest.raises(LibertyError, match=message):
        liberty.limits([arc])


def test_an_arc_of_a_kind_with_one_edge_may_lack_the_other(kit, tmp_path):
    print("liberty: a three_state_enable_rise arc holds the rise edge only")
    arc = made_arc("c2p", "pad", "combinational", SLEWS, LOADS)
    rise = {name: arc.tables[name] for name in ("cell_rise", "rise_transition")}
    one_edge = dataclasses.replace(arc, kind="three_state_enable_rise", tables=rise)
    assert liberty.written_arcs([one_edge]) == [one_edge]
    gone = left_out(one_edge, [RISE_RECORD])
    assert liberty.written_arcs([gone]) == []
    assert arcs_module.left_out_whole(gone)


# Default arcs

def receive_arc(when, rows_offset=0.0, slews=RECEIVE_SLEWS, loads=RECEIVE_LOADS):
    tables = {name: [[value + rows_offset for value in row] for row in rows]
              for name, rows in made_up_tables(slews, loads).items()}
    return ArcTables("pad", "p2c", "combinational", "positive_unate", list(slews), list(loads), tables, when=when,
                     sdf_cond=f"{when} sdf")


@pytest.mark.parametrize("order", ["left-out arc first", "left-out arc last"])
def test_a_default_arc_is_built_from_the_conditional_arcs_that_are_written(order):
    slow, fast = receive_arc("c2p_en", 0.5), receive_arc("!c2p_en & c2p", 0.0)
    # The left-out arc has its own refined index, which a default built from it would have to share
    gone = left_out(receive_arc("!c2p_en & !c2p", 1.0, RECEIVE_SLEWS + [4.0], RECEIVE_LOADS + [0.3]))
    conditional = [gone, fast, slow] if order == "left-out arc first" else [fast, slow, gone]
    print(f"default_arc: {order}, {[arc.when for arc in conditional]}")
    default = default_arc(conditional)
    assert default.tables == slow.tables
    assert (default.index_1, default.index_2) == (RECEIVE_SLEWS, RECEIVE_LOADS)
    assert default.when is None and default.left_out == []


def test_no_default_arc_where_every_conditional_arc_is_left_out():
    print("default_arc: both conditional arcs left out whole")
    conditional = [left_out(receive_arc("c2p_en")), left_out(receive_arc("!c2p_en"))]
    assert default_arc(conditional) is None
    assert default_arc(conditional[:1]) is None


@pytest.mark.parametrize("arcs, message", [
    ([left_out(receive_arc("c2p_en"), [RISE_RECORD]), receive_arc("!c2p_en")], "neither held nor left out"),
    ([left_out(receive_arc("c2p_en"), [{"table": "cell_middle"}]), receive_arc("!c2p_en")], "names none"),
    ([left_out(receive_arc("c2p_en")), dataclasses.replace(receive_arc("!c2p_en"), pin="p2c_h")],
     "more than one pin pair"),
    ([left_out(receive_arc(None)), receive_arc("!c2p_en")], "has no condition"),
    ([dataclasses.replace(receive_arc("c2p_en"), tables={}), receive_arc("!c2p_en")], "holds tables"),
    ([left_out(receive_arc("c2p_en")), dataclasses.replace(receive_arc("!c2p_en"), tables={})], "hold no tables"),
])
def test_a_default_of_garbled_left_out_arcs_fails(arcs, message):
    print(f"default_arc: fails with {message!r}")
    with pytest.raises(ArcError, match=message):
        default_arc(arcs)


def test_check_default_passes_a_library_with_a_conditional_arc_left_out(kit, tmp_path, capsys):
    slow, fast = receive_arc("c2p_en", 0.5), receive_arc("!c2p_en & c2p", 0.0)
    gone = left_out(receive_arc("!c2p_en & !c2p", 1.0))
    conditional = [fast, gone, slow]
    made = inout_arcs()
    arcs = [made["data"], made["enable"], made["disable"], *conditional, default_arc(conditional)]
    path = liberty.write(inout_result(kit, arcs), tmp_path / "typ" / "inout.lib", "test run")
    receive = [(when, tables) for pin, _, _, when, tables in timings(kitlib.parse(path), INOUT) if pin == "p2c"]
    print("check_default: receive timing groups", receive)
    assert receive == [("!c2p_en & c2p", FOUR), ("c2p_en", FOUR), ("", FOUR)]
    found = check_default(path)
    assert found == [] and found.pairs == 1
    assert arcs_module.main(["check-default", str(path)]) == 0
    assert "0 findings in 1 files, 1 pin pairs" in capsys.readouterr().out
    assert sta("read.tcl", liberty=path) == [f"liberty_limits: read {path}"]

    # With every conditional arc left out there is neither a default nor a pair to compare
    every = [left_out(fast), left_out(slow)]
    assert default_arc(every) is None
    path = liberty.write(inout_result(kit, [made["data"], *every]), tmp_path / "typ" / "none.lib", "test run")
    found = check_default(path)
    assert found == [] and found.pairs == 0
    assert sta("read.tcl", liberty=path) == [f"liberty_limits: read {path}"]
