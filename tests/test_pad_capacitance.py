# Pad capacitance by charge over swing against a small-signal run

import pytest

from padmodels.characterise import Characteriser

PAD = "sg13g2_IOPadTriOut4mA"
# Driver off: c2p low, enable at the level where the truth table reads Z
DRIVER_OFF = {"c2p": 0, "c2p_en": 0}
BIASES = 11
BOUND = 0.03


def trapezoid(points):
    return sum((right[0] - left[0]) * (left[1] + right[1]) / 2 for left, right in zip(points, points[1:]))


def test_charge_over_swing_matches_small_signal(kit, runner, tmp_path):
    corner, pad = kit.corner("typ"), kit.pad(PAD)
    characteriser = Characteriser(kit, runner, tmp_path / "build", kit.data["kit"].get("options", ""))
    load_scale = corner.header.capacitance_scale()

    # Take the charge of one ramp up and down with the driver off
    charge, _ = characteriser.pin_capacitance(pad, corner, "pad", DRIVER_OFF, None)

    # Average the small-signal capacitance over the whole swing
    low, high = pad.swing("pad", corner)
    biases = [low + (high - low) * step / (BIASES - 1) for step in range(BIASES)]
    small = characteriser.small_signal(pad, corner, "pad", DRIVER_OFF, biases)
    average = trapezoid([(bias, small[bias]) for bias in biases]) / (high - low) / load_scale
    print(f"{PAD} pad at typ: charge over swing rise {charge['rise_capacitance']:.5g}, fall "
          f"{charge['fall_capacitance']:.5g}; small-signal at 10 MHz averaged over {BIASES} levels {average:.5g} "
          f"(from {min(small.values()) / load_scale:.4g} to {max(small.values()) / load_scale:.4g}) pF")
    for name in ("rise_capacitance", "fall_capacitance"):
        assert charge[name] == pytest.approx(average, rel=BOUND), name
