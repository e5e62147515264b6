# sg13g2 prepared netlist

import re

from padmodels import netlist
from padmodels.characterise import Characteriser


def test_antenna_diodes_call_the_copy_without_transit_time(kit, tmp_path):
    text = kit.prepare(tmp_path / "prepared.spi").read_text()
    print(f"  {len(re.findall(r'padmodels_dantenna', text))} mentions of the copy")
    assert not re.search(r"(?im)^x\S*\s+\S+\s+\S+\s+dantenna\s", text)
    assert re.search(r"(?im)^\.model padmodels_darea D \(.*\btt=0\)", text)
    assert re.search(r"(?im)^\.model padmodels_dperim D \(.*\btt=0\)", text)


def test_substrate_tied_where_iovss_is_a_port(kit, tmp_path):
    path = kit.prepare(tmp_path / "prepared.spi")
    ports = netlist.subcircuit_ports(path)
    block = None
    for line in path.read_text().split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block = words[1]
        elif words and words[0].lower() == ".ends":
            block = None
        elif block and "sub!" in words:
            assert "iovss" not in ports[block], f"{block} keeps a floating sub!: {line}"


def test_tie_substrate_leaves_other_subcircuits():
    text = ".subckt a iovss x\nR1 x sub! 1k\n.ends a\n.subckt b p q\nR2 p sub! 1k\n.ends b\n"
    tied_text, tied = netlist.tie_substrate(text)
    assert tied == ["a"]
    assert "R1 x iovss 1k" in tied_text and "R2 p sub! 1k" in tied_text


def test_receive_pad_has_a_dc_operating_point(kit, runner):
    # The kit netlist leaves the rppd substrate of the secondary protection floating, so this op failed before
    pad = kit.pad("sg13g2_IOPadInOut30mA")
    characteriser = Characteriser(kit, runner, runner.build)
    for corner in ("typ", "fast"):
        level = characteriser.enable_level(pad, kit.corner(corner), "c2p", "c2p_en", "pad")
        print(f"  {corner}: pad follows c2p at c2p_en={level}")
        assert level == 1
