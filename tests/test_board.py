# Board nets of the pad ring

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from padmodels.checks import board
from padmodels.checks.board import BoardError, BoardNet

from conftest import CASES

ROOT = Path(__file__).parent.parent
BOARD = ROOT / "designs" / "pad_ring" / "board.toml"
FOLDER = CASES / "board"
NETLIST = CASES / "ring" / "pad_ring.v"
SOURCE = "designs/pad_ring/board.toml"
LIBRARIES = sorted((ROOT / "models" / "lib" / "typ").glob("*.lib")) + [ROOT / "models/ring/lib/typ/sg13g2_IOPadIn.lib"]

# Pad pin behind each boarded port of the mapped ring, and its SPEF direction
DRIVERS = {"out16": ("pad_out16", "pad", "sg13g2_IOPadOut16mA", "output"),
           "out4": ("pad_out4", "pad", "sg13g2_IOPadOut4mA", "output"),
           "outx": ("pad_outx", "pad", "sg13g2_IOPadOut16mA", "output"),
           "tri4": ("pad_tri4", "pad", "sg13g2_IOPadTriOut4mA", "output"),
           "io30": ("pad_io30", "pad", "sg13g2_IOPadInOut30mA", "inout")}

GARBLED = ["missing_end", "negative_resistance", "negative_end", "zero_resistance", "bool_sections", "bool_end",
           "nan_end", "fractional_sections", "negative_sections", "unknown_key", "repeated_name", "lumped_resistance",
           "lumped_capacitance", "no_capacitance", "bad_name", "no_case", "unreadable"]

LADDER_NET = """*D_NET tri4 7
*CONN
*P tri4 O
*I pad_tri4:pad O *D sg13g2_IOPadTriOut4mA
*CAP
1 tri4:1 1
2 tri4:2 1
3 tri4:3 1
4 tri4:4 1
5 tri4 3
*RES
1 pad_tri4:pad tri4:1 50
2 tri4:1 tri4:2 50
3 tri4:2 tri4:3 50
4 tri4:3 tri4:4 50
5 tri4:4 tri4 50
*END
"""

LUMPED_NET = """*D_NET io30 5
*CONN
*P io30 B
*I pad_io30:pad B *D sg13g2_IOPadInOut30mA
*CAP
1 pad_io30:pad 5
*RES
1 pad_io30:pad io30 0.001
*END
"""


def cases_by_name(path=BOARD):
    return {case.name: case for case in board.read_cases(path)}


def spef_sections(text):
    """(capacitors, resistors) of one *D_NET, each as [(nodes..., value)]."""
    body = text.split("*CAP\n", 1)[1].split("*END", 1)[0]
    capacitors, _, resistors = body.partition("*RES\n")
    read = lambda part: [(*line.split()[1:-1], float(line.split()[-1])) for line in part.strip().split("\n") if line]
    return read(capacitors), read(resistors)


# Board description

def test_real_board_cases():
    cases = cases_by_name()
    print(f"board: {', '.join(f'{name} {case.total:g} pF' for name, case in cases.items())}")
    assert list(cases) == ["ladder", "lumped_1pf", "lumped_5pf"]
    assert cases["ladder"] == BoardNet("ladder", 5, 50.0, 1.0, 2.0)
    assert [case.total for case in cases.values()] == [7.0, 1.0, 5.0]
    assert cases["lumped_1pf"].sections == 0 and cases["lumped_5pf"].resistance == 0.0


def test_cases_just_inside_every_limit():
    cases = cases_by_name(FOLDER / "edges.toml")
    assert cases["thin_ladder"].total == pytest.approx(1e-9)
    assert cases["thin_lumped"].total == pytest.approx(1e-9)
    assert cases["bare_ladder"].total == pytest.approx(2e-9)


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_board_fails(name):
    with pytest.raises(BoardError) as caught:
        board.read_cases(FOLDER / f"{name}.toml")
    print(f"board {name}: {caught.value}")


def test_missing_board_file_fails(tmp_path):
    with pytest.raises(BoardError, match="can't be read"):
        board.read_cases(tmp_path / "board.toml")


# SPEF text

def test_ladder_spef_by_hand():
    ladder = cases_by_name()["ladder"]
    text = board.spef("pad_ring", "tri4", "output", DRIVERS["tri4"][:3], ladder, SOURCE)
    assert text.startswith('*SPEF "IEEE 1481-1998"\n*DESIGN "pad_ring"\n')
    for line in ("*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*DIVIDER /", "*DELIMITER :", "*PORTS\ntri4 O\n"):
        assert line in text
    assert text[text.index("*D_NET"):] == LADDER_NET

    capacitors, resistors = spef_sections(text)
    print(f"ladder: {len(capacitors)} capacitors of {sum(value for *_, value in capacitors):g} pF, "
          f"{len(resistors)} resistors")
    assert len(resistors) == 5
    assert sum(value for *_, value in capacitors) == pytest.approx(7.0)
    assert all(node != "pad_tri4:pad" for node, _ in capacitors)


def test_lumped_spef_cap_on_pad_pin():
    lumped = cases_by_name()["lumped_5pf"]
    text = board.spef("pad_ring", "io30", "inout", DRIVERS["io30"][:3], lumped, SOURCE)
    assert "*PORTS\nio30 B\n" in text
    assert text[text.index("*D_NET"):] == LUMPED_NET
    capacitors, resistors = spef_sections(text)
    assert capacitors == [("pad_io30:pad", 5.0)]
    assert resistors == [("pad_io30:pad", "io30", 0.001)]


def test_spef_unknown_direction_fails():
    with pytest.raises(BoardError, match="no board net"):
        board.spef("pad_ring", "out16", "buffer", DRIVERS["out16"][:3], cases_by_name()["lumped_1pf"], SOURCE)


def test_spice_lines_match_spef_totals():
    cases = cases_by_name()
    ladder = board.spice("tri4", cases["ladder"])
    resistors = [line for line in ladder if line.startswith("R")]
    capacitors = [line for line in ladder if line.startswith("C")]
    assert resistors[0].split()[1:3] == ["tri4__pad", "tri4__1"] and resistors[-1].split()[1:3] == ["tri4__4", "tri4"]
    assert len(resistors) == 5
    assert sum(float(line.split()[3].rstrip("p")) for line in capacitors) == pytest.approx(7.0)
    assert board.spice("out16", cases["lumped_5pf"]) == ["Cboard_out16_end out16 0 5p"]


# OpenSTA reading the SPEF

def sta_script(folder, libraries, cell_library, spef_files, ports):
    lines = [f"read_liberty {{{path}}}" for path in [*libraries, cell_library]]
    lines += [f"read_verilog {{{NETLIST}}}", "link_design pad_ring"]
    lines += [f"read_spef {{{path}}}" for path in spef_files]
    lines += [f"report_net -digits 6 {port}" for port in ports]
    lines.append('puts "@@done"')
    path = folder / "nets.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path


def report_nets(folder, spef_files, ports, kit):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    script = sta_script(folder, LIBRARIES, kit.path_of("cells", "liberty", "typ"), spef_files, ports)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder, capture_output=True,
                          text=True, timeout=300, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    (folder / "nets.log").write_text(text)
    assert done.returncode == 0, text[-2000:]
    assert "@@done" in text, f"sta stopped early:\n{text[-2000:]}"
    noisy = [line for line in text.split("\n") if re.search(r"\b(Warning|Error)\b", line)]
    assert not noisy, f"sta printed: {noisy[:3]}"

    # Read the wire, pin and total capacitance of each net, where a range gives its two ends
    found = {}
    for block in re.split(r"^Net ", text, flags=re.M)[1:]:
        name = block.split()[0]
        values = {}
        for kind in ("Pin", "Wire", "Total"):
            match = re.search(rf"^ {kind} capacitance: (-?[\d.]+)(?:-(-?[\d.]+))?\s*$", block, re.M)
            assert match, f"report_net of {name} has no {kind.lower()} capacitance"
            values[kind.lower()] = (float(match[1]), float(match[2] or match[1]))
        found[name] = values
    assert set(found) == set(ports), f"report_net gave {sorted(found)}"
    return found


def write_spef(folder, case):
    files = []
    for port, (instance, pin, cell, direction) in DRIVERS.items():
        path = folder / f"{case.name}_{port}.spef"
        path.write_text(board.spef("pad_ring", port, direction, (instance, pin, cell), case, SOURCE))
        files.append(path)
    return files


@pytest.mark.parametrize("name", ["ladder", "lumped_5pf", "lumped_1pf"])
def test_opensta_reads_board_nets(kit, tmp_path, name):
    case = cases_by_name()[name]
    nets = report_nets(tmp_path, write_spef(tmp_path, case), list(DRIVERS), kit)
    for port, values in nets.items():
        print(f"{name} {port}: wire {values['wire'][0]:g} pF, total {values['total'][0]:g}-{values['total'][1]:g} pF")
        assert values["wire"] == pytest.approx((case.total, case.total), abs=1e-6)
        assert [total - pin for total, pin in zip(values["total"], values["pin"])] == \
            pytest.approx([case.total] * 2, abs=1e-6)
    assert nets["out16"]["total"] == pytest.approx((case.total, case.total), abs=1e-6)

    # The tri-state pad's own pad pin adds about 0.11 pF
    assert nets["tri4"]["pin"][0] == pytest.approx(0.11, abs=0.005)
    assert nets["tri4"]["pin"][1] == pytest.approx(0.11, abs=0.005)


def test_port_node_capacitor_is_dropped_by_opensta(kit, tmp_path):
    # OpenSTA 3.1.0 drops a lumped net whose only capacitor sits on the port node, without a message. The
    # committed SPEF shows that report_net sees the drop, and the project's own SPEF of the same net keeps it.
    lumped = cases_by_name()["lumped_5pf"]
    own = tmp_path / "own_out16.spef"
    own.write_text(board.spef("pad_ring", "out16", "output", DRIVERS["out16"][:3], lumped, SOURCE))
    dropped = report_nets(tmp_path, [FOLDER / "out16_port_node.spef"], ["out16"], kit)["out16"]
    kept = report_nets(tmp_path, [own], ["out16"], kit)["out16"]
    print(f"out16 lumped 5 pF: {dropped['wire'][0]:g} pF with the capacitor on the port node, "
          f"{kept['wire'][0]:g} pF on the pad pin")
    assert dropped["wire"] == (0.0, 0.0)
    assert kept["wire"] == pytest.approx((5.0, 5.0), abs=1e-6)
