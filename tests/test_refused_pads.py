# Pads whose arcs are not built yet

import pytest

from padmodels import characterise, cli
from padmodels.errors import UnbuiltArcError


def test_pad_with_an_enable_is_refused_by_name(kit, tmp_path, capsys):
    print("refusal: sg13g2_IOPadTriOut4mA")
    status = cli.main(["run", "--pad", "sg13g2_IOPadTriOut4mA", "--build", str(tmp_path)])
    error = capsys.readouterr().err
    assert status == 1
    assert "three_state_enable c2p_en to pad" in error and "three_state_disable c2p_en to pad" in error
    assert not (tmp_path / "lib").exists()


def test_receive_only_pad_is_refused_by_its_receive_arc(kit, tmp_path, capsys):
    print("refusal: sg13g2_IOPadIn")
    status = cli.main(["run", "--pad", "sg13g2_IOPadIn", "--build", str(tmp_path)])
    error = capsys.readouterr().err
    assert status == 1
    assert "receive pad to p2c" in error and "None" not in error


def test_bidirectional_pad_names_every_missing_arc(kit):
    with pytest.raises(UnbuiltArcError) as raised:
        characterise.refuse_unbuilt(kit.pad("sg13g2_IOPadInOut30mA"))
    for arc in ("three_state_enable c2p_en to pad", "three_state_disable c2p_en to pad", "receive pad to p2c"):
        assert arc in str(raised.value)


def test_plain_output_pad_is_taken(kit):
    characterise.refuse_unbuilt(kit.pad("sg13g2_IOPadOut4mA"))
    assert characterise.missing_arcs(kit.pad("sg13g2_IOPadOut16mA")) == []


def test_refusal_comes_before_any_pad_is_run(kit, tmp_path, capsys):
    status = cli.main(["run", "--pad", "sg13g2_IOPadOut4mA", "--pad", "sg13g2_IOPadTriOut4mA",
                       "--build", str(tmp_path)])
    assert status == 1
    assert "characterising" not in capsys.readouterr().out
    assert not (tmp_path / "runs").exists()
