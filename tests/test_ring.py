# Pad ring mapping, STA reports and SDF

import re
import shutil
from pathlib import Path

import pytest

from padmodels.checks import ring
from padmodels.checks.ring import RingError

from conftest import CASES

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "designs" / "pad_ring"
FOLDER = CASES / "ring"
LIBRARIES = sorted((ROOT / "models" / "lib" / "typ").glob("*.lib")) + [ROOT / "models/ring/lib/typ/sg13g2_IOPadIn.lib"]
# Report and SDF of ring_paths.tcl for the lumped_5pf case at typ on the committed libraries
REPORT = FOLDER / "sta_paths_lumped_5pf.txt"
WRITTEN = FOLDER / "ring_lumped_5pf.written.sdf"

PORTS = {"in_a": "input", "in_b": "input", "in_en": "input", "in_dir": "input", "out16": "output", "out4": "output",
         "outx": "output", "tri4": "output", "io30": "inout"}
CELLS = {"pad_in_a": "sg13g2_IOPadIn", "pad_in_b": "sg13g2_IOPadIn", "pad_in_en": "sg13g2_IOPadIn",
         "pad_in_dir": "sg13g2_IOPadIn", "pad_out16": "sg13g2_IOPadOut16mA", "pad_out4": "sg13g2_IOPadOut4mA",
         "pad_outx": "sg13g2_IOPadOut16mA", "pad_tri4": "sg13g2_IOPadTriOut4mA", "pad_io30": "sg13g2_IOPadInOut30mA"}
GARBLED_NETLISTS = ["two_modules", "assign", "bus_port", "bit_select", "concatenation", "positional", "stray_text",
                    "pin_twice", "no_instance"]

# Disable delays that report_dcalc gives at lumped_5pf, in ns
TRI4 = {"0Z": 0.799719, "1Z": 0.808138, "Z1": 3.150625, "Z0": 2.981589}
IO30 = {"0Z": 1.198619, "1Z": 1.862117, "Z1": 2.035996, "Z0": 1.478009}
TRI4_SIX = ("(IOPATH c2p_en pad () () (0.799719::0.799719) (3.150625::3.150625) (0.808138::0.808138) "
            "(2.981589::2.981589))")
IO30_SIX = ("(IOPATH c2p_en pad () () (1.198619::1.198619) (2.035996::2.035996) (1.862117::1.862117) "
            "(1.478009::1.478009))")


def connectivity(netlist):
    """Every net as the set of (instance, pin) it joins, with the port of the same name, free of net names."""
    return {frozenset(pins) | ({net} if net in netlist.ports else set()) for net, pins in netlist.nets().items()}


def edited(text, old, new):
    assert old in text, f"the case holds no {old!r}"
    return text.replace(old, new, 1)


# Mapped netlist

def test_committed_netlist():
    netlist = ring.read_netlist(FOLDER / "pad_ring.v")
    pads = {name: cell for name, (cell, _) in netlist.instances.items() if name.startswith("pad_")}
    cores = [cell for name, (cell, _) in netlist.instances.items() if name not in pads]
    print(f"committed ring: {len(netlist.ports)} ports, {len(pads)} pads, core cells {cores}")
    assert netlist.design == "pad_ring"
    assert netlist.ports == PORTS
    assert pads == CELLS and cores == ["sg13g2_xor2_1"]

    # Follow the loopback and the enable of the tri-state pad
    assert netlist.pin_net("pad_io30/p2c") == netlist.pin_net("pad_out4/c2p") == netlist.pin_net("_5_/B")
    assert netlist.pin_net("pad_in_en/p2c") == netlist.pin_net("pad_tri4/c2p_en")
    assert netlist.pin_net("pad_in_a/p2c") == netlist.pin_net("pad_out16/c2p") == netlist.pin_net("pad_tri4/c2p")
    assert sorted(netlist.nets()[netlist.pin_net("pad_in_a/p2c")]) == \
        [("_5_", "A"), ("pad_in_a", "p2c"), ("pad_out16", "c2p"), ("pad_tri4", "c2p")]


def test_escaped_names_read():
    netlist = ring.read_netlist(FOLDER / "netlist_escaped_names.v")
    assert netlist.instances["\\pad.in_a"] == ("sg13g2_IOPadIn", {"p2c": "\\core.a", "pad": "in_a"})
    assert netlist.pin_net("pad_out16/c2p") == "\\core.a"


def test_unknown_pin_fails():
    netlist = ring.read_netlist(FOLDER / "netlist_two_pads.v")
    assert netlist.pin_net("pad_out16/pad") == "out16"
    with pytest.raises(RingError, match="no pin"):
        netlist.pin_net("pad_out16/c2p_en")
    with pytest.raises(RingError, match="no pin"):
        netlist.pin_net("pad_out4/pad")


@pytest.mark.parametrize("name", GARBLED_NETLISTS)
def test_garbled_netlist_fails(name):
    with pytest.raises(RingError) as caught:
        ring.read_netlist(FOLDER / f"netlist_{name}.v")
    print(f"netlist {name}: {caught.value}")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RingError, match="can't be read"):
        ring.read_netlist(tmp_path / "pad_ring.v")


# Yosys mapping

@pytest.fixture(scope="module")
def mapped(kit, tmp_path_factory):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    result = ring.map_ring(DESIGN, LIBRARIES, kit.path_of("cells", "liberty", "typ"), tmp_path_factory.mktemp("map"))
    print(f"yosys mapped the ring into {result.netlist} with {len(result.warnings)} warnings")
    return result


def test_map_ring(mapped):
    netlist = ring.read_netlist(mapped.netlist)
    cells = [cell for cell, _ in netlist.instances.values()]
    pads = [cell for cell in cells if cell.startswith("sg13g2_IOPad")]
    print(f"mapping: {len(pads)} pads, {len(cells) - len(pads)} standard cells")
    assert len(pads) == 9 and sorted(set(cells) - set(pads)) == ["sg13g2_xor2_1"] and len(cells) == 10
    assert any("tri-state" in line for line in mapped.warnings), mapped.warnings

    # Keep the committed netlist current, whatever Yosys names the inner nets
    committed = ring.read_netlist(FOLDER / "pad_ring.v")
    assert netlist.ports == committed.ports
    assert {name: cell for name, (cell, _) in netlist.instances.items() if name.startswith("pad_")} == CELLS
    assert connectivity(netlist) == connectivity(committed)


def test_map_ring_syntax_error_fails(kit, tmp_path):
    design = tmp_path / "pad_ring"
    shutil.copytree(DESIGN, design)
    shutil.copyfile(FOLDER / "pad_ring_syntax_error.v", design / "pad_ring.v")
    with pytest.raises(RingError) as caught:
        ring.map_ring(design, LIBRARIES, kit.path_of("cells", "liberty", "typ"), tmp_path / "map")
    print(f"syntax error: {str(caught.value).splitlines()[0]}")


# STA path report

@pytest.fixture(scope="module")
def report():
    return REPORT.read_text()


def path_text(report, name, edge):
    return ring.sections(report, "path")[("default", name, edge)]


def test_sections_of_committed_report(report):
    paths = ring.sections(report, "path")
    print(f"report: {len(paths)} paths, {len(ring.sections(report, 'dcalc'))} report_dcalc parts")
    assert len(paths) == 8 and all(key[0] == "default" for key in paths)
    assert set(ring.sections(report, "dcalc")) == {("pad_io30", "c2p_en", "pad"), ("pad_tri4", "c2p_en", "pad")}


def test_sections_twice_fails(report):
    part = report[report.index("@@path default in_a_to_out16 rise"):report.index("@@path default in_a_to_out16 fall")]
    with pytest.raises(RingError, match="twice"):
        ring.sections(report + part, "path")


def test_parse_path_committed(report):
    path = ring.parse_path(path_text(report, "in_a_to_out16", "rise"), "in_a_to_out16 rise")
    found = [(stage.pin, stage.cell, stage.edge, stage.delay, stage.time, stage.slew) for stage in path.stages]
    assert found == [("in_a", "in", "rise", 0.0, 0.0, 0.5),
                     ("pad_in_a/p2c", "sg13g2_IOPadIn", "rise", 0.060781, 0.060781, 0.142927),
                     ("pad_out16/pad", "sg13g2_IOPadOut16mA", "rise", 1.891378, 1.952159, 1.308898),
                     ("out16", "out", "rise", 0.0, 1.952159, 1.308898)]
    assert path.arrival == 1.952159

    # Read the loopback, whose receive stage has a negative delay
    loopback = ring.parse_path(path_text(report, "in_b_loopback_io30_to_out4", "rise"), "loopback rise")
    print(f"loopback rise: {' > '.join(stage.pin for stage in loopback.stages)}, {loopback.arrival} ns")
    assert [stage.pin for stage in loopback.stages] == ["in_b", "pad_in_b/p2c", "pad_io30/pad", "pad_io30/p2c",
                                                        "pad_out4/pad", "out4"]
    assert loopback.stages[3].delay == -0.081808 and loopback.arrival == 5.075153

    # Follow a falling pad behind a rising enable
    enable = ring.parse_path(path_text(report, "in_en_to_tri4_low", "fall"), "tri4 low")
    assert [stage.edge for stage in enable.stages] == ["rise", "rise", "fall", "fall"]


def test_parse_path_arrival_limit(report):
    text = path_text(report, "in_a_to_out16", "rise")
    inside = edited(text, "1.952159   data arrival time", "1.952178   data arrival time")
    assert ring.parse_path(inside, "inside").arrival == 1.952159
    for value in ("1.952180", "1.952138"):
        with pytest.raises(RingError, match="differs from the last stage"):
            ring.parse_path(edited(text, "1.952159   data arrival time", f"{value}   data arrival time"), value)


GARBLED_PATHS = {
    "unreadable line": ("^ pad_in_a/p2c", "? pad_in_a/p2c"),
    "stage without time": ("   5.000000    1.308898    1.891378    1.952159 ^ pad_out16/pad",
                           "   1.952159 ^ pad_out16/pad"),
    "no arrival line": ("                                       1.952159   data arrival time\n", ""),
    "unreadable arrival": ("1.952159   data arrival time", "n/a   data arrival time"),
    "no stage": None,
    "empty text": "",
}


@pytest.mark.parametrize("what", GARBLED_PATHS)
def test_garbled_path_fails(report, what):
    text = path_text(report, "in_a_to_out16", "rise")
    change = GARBLED_PATHS[what]
    if change is None:
        text = "\n".join(line for line in text.split("\n") if not re.search(r"[\^v] \S+ \(", line))
    elif isinstance(change, str):
        text = change
    else:
        text = edited(text, *change)
    with pytest.raises(RingError) as caught:
        ring.parse_path(text, what)
    print(f"path with {what}: {caught.value}")


# report_dcalc

def test_parse_dcalc_committed(report):
    parts = ring.sections(report, "dcalc")
    assert ring.parse_dcalc(parts[("pad_tri4", "c2p_en", "pad")], "tri4") == TRI4
    assert ring.parse_dcalc(parts[("pad_io30", "c2p_en", "pad")], "io30") == IO30


@pytest.mark.parametrize("transition", ["0Z", "1Z", "Z1", "Z0"])
def test_parse_dcalc_missing_transition_fails(report, transition):
    text = ring.sections(report, "dcalc")[("pad_tri4", "c2p_en", "pad")]
    arc = re.search(rf"^c2p_en [\^v] -> pad {transition}\n", text, re.M)[0]
    with pytest.raises(RingError, match=f"no delay for {transition}"):
        ring.parse_dcalc(edited(text, arc, ""), "tri4")


def test_parse_dcalc_transition_twice_fails(report):
    text = ring.sections(report, "dcalc")[("pad_tri4", "c2p_en", "pad")]
    with pytest.raises(RingError, match="twice"):
        ring.parse_dcalc(edited(text, "c2p_en v -> pad 1Z", "c2p_en v -> pad 0Z"), "tri4")


# Three-state SDF

def disable(tri4=TRI4, io30=IO30):
    return {("pad_io30", "c2p_en", "pad"): dict(io30), ("pad_tri4", "c2p_en", "pad"): dict(tri4)}


def test_three_state_sdf_six_values():
    written = WRITTEN.read_text()
    text = ring.three_state_sdf(written, disable())
    changed = [(old.strip(), new.strip()) for old, new in zip(written.split("\n"), text.split("\n")) if old != new]
    print(f"SDF: {len(changed)} lines rewritten")
    assert len(text.split("\n")) == len(written.split("\n"))
    assert changed == [("(IOPATH c2p_en pad (2.035996::2.035996) (1.478009::1.478009))", IO30_SIX),
                       ("(IOPATH c2p_en pad (3.150625::3.150625) (2.981589::2.981589))", TRI4_SIX)]


def test_three_state_sdf_delay_limit():
    # Move report_dcalc's Z1 delay of tri4 to either side of the bound, 2e-6 ns plus 1e-5 of the value
    written = WRITTEN.read_text()
    bound = 2e-6 + 1e-5 * TRI4["Z1"]
    for share in (0.99, -0.99):
        ring.three_state_sdf(written, disable(tri4={**TRI4, "Z1": TRI4["Z1"] + share * bound}))
    for share in (1.01, -1.01):
        with pytest.raises(RingError, match="not report_dcalc's Z1 delay"):
            ring.three_state_sdf(written, disable(tri4={**TRI4, "Z1": TRI4["Z1"] + share * bound}))


@pytest.mark.parametrize("field", ["Z1 min", "Z1 max", "Z0 min", "Z0 max"])
def test_three_state_sdf_written_delay_differs_fails(field):
    old = "(IOPATH c2p_en pad (3.150625::3.150625) (2.981589::2.981589))"
    values = ["3.150625", "3.150625", "2.981589", "2.981589"]
    index = ["Z1 min", "Z1 max", "Z0 min", "Z0 max"].index(field)
    values[index] = f"{float(values[index]) + 1e-4:.6f}"
    new = f"(IOPATH c2p_en pad ({values[0]}::{values[1]}) ({values[2]}::{values[3]}))"
    with pytest.raises(RingError, match=f"not report_dcalc's {field.split()[0]} delay"):
        ring.three_state_sdf(edited(WRITTEN.read_text(), old, new), disable())


def test_three_state_sdf_missing_cell_fails():
    with pytest.raises(RingError, match="has no CELL of pad_tri8"):
        ring.three_state_sdf(WRITTEN.read_text(), {**disable(), ("pad_tri8", "c2p_en", "pad"): dict(TRI4)})
    text = edited(WRITTEN.read_text(), "(INSTANCE pad_tri4)", "(INSTANCE pad_tri5)")
    with pytest.raises(RingError, match="has no CELL of pad_tri4"):
        ring.three_state_sdf(text, disable())


def test_three_state_sdf_missing_iopath_fails():
    text = edited(WRITTEN.read_text(), "    (IOPATH c2p_en pad (3.150625::3.150625) (2.981589::2.981589))\n", "")
    with pytest.raises(RingError, match="no two-value IOPATH"):
        ring.three_state_sdf(text, disable())


# SDF annotation

def annotation(name):
    return ring.sections((FOLDER / f"annotation_{name}.txt").read_text(), "annotation")[("all",)]


def test_parse_annotation_counts():
    total, annotated, missing = ring.parse_annotation(annotation("six_value"), "six-value SDF")
    assert (total, annotated, missing) == (40, 40, [])

    # Read back the SDF as write_sdf wrote it, which leaves the disable arcs out
    total, annotated, missing = ring.parse_annotation(annotation("as_written"), "written SDF")
    print(f"as written: {annotated} of {total} arcs annotated, {len(missing)} listed")
    assert (total, annotated) == (40, 36)
    assert [" ".join(line.split()) for line in missing] == ["delay pad_io30/c2p_en -> pad_io30/pad"] * 2 + \
        ["delay pad_tri4/c2p_en -> pad_tri4/pad"] * 2


def test_parse_annotation_total_not_adding_up_fails():
    text = edited(annotation("six_value"), "                                     40          40           0",
                  "                                     41          40           0")
    with pytest.raises(RingError, match="do not add up"):
        ring.parse_annotation(text, "total")


def test_parse_annotation_missing_total_fails():
    text = edited(annotation("six_value"), "                                     40          40           0\n", "")
    with pytest.raises(RingError, match="no total line"):
        ring.parse_annotation(text, "no total")


def test_parse_annotation_listed_count_fails():
    text = annotation("as_written")
    with pytest.raises(RingError, match="are listed"):
        ring.parse_annotation(edited(text, " delay              pad_tri4/c2p_en -> pad_tri4/pad \n", ""), "three")
    listed = edited(annotation("six_value"), "Unannotated Arcs\n",
                    "Unannotated Arcs\n delay              pad_tri4/c2p_en -> pad_tri4/pad \n")
    with pytest.raises(RingError, match="are listed"):
        ring.parse_annotation(listed, "none counted")
