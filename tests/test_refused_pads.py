# Pads that the characteriser refuses, and the signal pads that it takes

import dataclasses

import pytest

from padmodels import characterise, cli
from padmodels.errors import UnbuiltArcError


def test_every_signal_pad_of_the_kit_is_taken(kit):
    for name in kit.data["pads"]["signal"]:
        print(f"taken: {name}")
        characterise.refuse_unbuilt(kit.pad(name))


def without(pad, role):
    roles = {port: ("unused" if found == role else found) for port, found in pad.roles.items()}
    return dataclasses.replace(pad, roles=roles)


@pytest.mark.parametrize("role, words", [("pad", "no pad pin"), ("data", "an enable c2p_en but no data pin")])
def test_pad_lacking_a_pin_is_refused_by_name(kit, role, words):
    pad = without(kit.pad("sg13g2_IOPadInOut30mA"), role)
    print(f"refusal: {pad.name} without its {role} pin")
    with pytest.raises(UnbuiltArcError) as raised:
        characterise.refuse_unbuilt(pad)
    assert pad.name in str(raised.value) and words in str(raised.value)


def test_pad_with_neither_driver_nor_receiver_is_refused(kit):
    pad = without(without(kit.pad("sg13g2_IOPadOut4mA"), "data"), "receive")
    with pytest.raises(UnbuiltArcError) as raised:
        characterise.refuse_unbuilt(pad)
    assert "neither a data pin nor a receive output" in str(raised.value)


def test_unknown_pad_fails_before_any_run(kit, tmp_path, capsys):
    status = cli.main(["run", "--pad", "sg13g2_IOPadOut4mA", "--pad", "sg13g2_IOPadNoSuch", "--build", str(tmp_path)])
    assert status == 1
    assert "sg13g2_IOPadNoSuch" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()
