# Refinement miss against a second simulation

import tempfile
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace
from pathlib import Path

import pytest

from padmodels import kitlib, kits, refine
from test_disable_crosscheck import CheckFailed, crossings, deck_head, read_wrdata, run_ngspice

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "models" / "lib" / "typ" / "sg13g2_IOPadInOut30mA.lib"
PAD = "sg13g2_IOPadInOut30mA"
CORNER = "typ"
ARC = ("pad", "p2c", "combinational")

# Bench timing
MAX_STEP = 2e-12
START = 2e-9
HOLD = 8e-9

# Bound of the second simulation against the probe, and the cell that the probe sat in (ns, pF)
RELATIVE_BOUND = 0.02
ABSOLUTE_BOUND = 1e-12
CELL = (0.6, 1.2, 0.048, 0.096)


def worst_probe():
    """The worst first-round probe of the receive arc in the committed refined index."""
    entry = refine.Index.read(refine.data_path("sg13g2_index.toml")).entries.get((PAD, CORNER, *ARC))
    if entry is None:
        raise CheckFailed(f"the refined index has no {ARC[0]} to {ARC[1]} entry of {PAD} at {CORNER}")
    return entry.worst_before


def receive_deck(kit, netlist, corner, slew, load, data):
    """Pad ramped up and down over the IO swing, driver off, p2c loaded; wrdata of pad and p2c."""
    header = corner.header
    supplies = {name: header.voltage_map[name] for name in ("vdd", "vss", "iovdd", "iovss")}
    thresholds = {key: value / 100 for key, value in header.thresholds.items()}
    low, high = supplies["iovss"], supplies["iovdd"]
    ramp = slew * header.slew_derate / (thresholds["slew_upper_threshold_pct_rise"]
                                        - thresholds["slew_lower_threshold_pct_rise"])
    stop = START + ramp + HOLD + ramp + HOLD
    facts = SimpleNamespace(supplies=supplies, temperature=corner.temperature)
    lines = [deck_head(kit, netlist, facts, f"{PAD} receive second simulation"),
             f"vdata c2p 0 {supplies['vdd'] if data else supplies['vss']:g}",
             f"venable c2p_en 0 {supplies['vss']:g}",
             f"vpad pad 0 pwl(0 {low:g} {START:g} {low:g} {START + ramp:.6g} {high:g} {START + ramp + HOLD:.6g} {high:g} "
             f"{START + 2 * ramp + HOLD:.6g} {low:g})",
             f"cload p2c 0 {load:g}",
             f"xpad vss vdd iovss iovdd p2c c2p c2p_en pad {PAD}",
             "", ".options reltol=1e-4", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}", "wrdata receive.data v(pad) v(p2c)", ".endc", ".end", ""]
    return "\n".join(lines), stop, thresholds, supplies, ramp


def receive_delays(point, data):
    """Rise and fall delay from the pad's input threshold to p2c's output threshold, in seconds."""
    kit = kits.load("sg13g2")
    corner = kit.corner(CORNER)
    folder = Path(tempfile.mkdtemp(prefix="refine_crosscheck_"))
    netlist = kit.prepare(folder / "prepared.spi")
    deck, stop, thresholds, supplies, ramp = receive_deck(kit, netlist, corner, point[0] * 1e-9, point[1] * 1e-12, data)
    _, seconds = run_ngspice(kit, folder, "receive", deck)
    times, pad, p2c = read_wrdata(folder / "receive.data", ["v(pad)", "v(p2c)"], stop)
    pad_rise = supplies["iovss"] + thresholds["input_threshold_pct_rise"] * (supplies["iovdd"] - supplies["iovss"])
    pad_fall = supplies["iovss"] + thresholds["input_threshold_pct_fall"] * (supplies["iovdd"] - supplies["iovss"])
    out_rise = supplies["vss"] + thresholds["output_threshold_pct_rise"] * (supplies["vdd"] - supplies["vss"])
    out_fall = supplies["vss"] + thresholds["output_threshold_pct_fall"] * (supplies["vdd"] - supplies["vss"])
    down = START + ramp + HOLD
    rise = crossings(times, p2c, out_rise, 0.0)[0] - crossings(times, pad, pad_rise, 0.0)[0]
    fall = crossings(times, p2c, out_fall, down)[0] - crossings(times, pad, pad_fall, down)[0]
    print(f"c2p={data}: rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps, {len(times)} points, {seconds:.1f} s")
    return {"cell_rise": rise, "cell_fall": fall}


def sample_corners(path, name):
    """The four entries of a table of the sample at the corners of CELL, in seconds."""
    library = kitlib.parse(path)
    timing = [group for group in library.first("cell", PAD).first("pin", ARC[1]).all("timing")
              if group.attributes.get("related_pin") == ARC[0]]
    if len(timing) != 1:
        raise CheckFailed(f"{path} has {len(timing)} timing groups of {ARC[1]} related to {ARC[0]}")
    table = timing[0].first(name)
    template = library.first("lu_table_template", table.name)
    slews, loads = (kitlib.numbers(template.values(axis)[0][0]) for axis in ("index_1", "index_2"))
    rows = [kitlib.numbers(row) for row in table.values("values")[0]]
    return {(slew, load): rows[slews.index(slew)][loads.index(load)] * 1e-9
            for slew in CELL[:2] for load in CELL[2:]}


@pytest.fixture(scope="module")
def second():
    probe = worst_probe()
    point = (probe["index_1"], probe["index_2"])
    print(f"second simulation of {PAD} {ARC[0]} to {ARC[1]} at {point[0]} ns and {point[1]} pF, the worst "
          f"first-round probe ({probe['table']}, {probe['ratio']} of the bound)")
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip((0, 1), pool.map(lambda data: receive_delays(point, data), (0, 1))))
    return probe, found


def test_probe_lies_at_three_fifths_of_its_kit_cell():
    probe = worst_probe()
    assert (probe["index_1"], probe["index_2"]) == pytest.approx((CELL[0] + 0.6 * (CELL[1] - CELL[0]),
                                                                  CELL[2] + 0.6 * (CELL[3] - CELL[2])))


def test_interpolated_value_is_the_bilinear_blend_of_the_sample(second):
    probe, _ = second
    corners = sample_corners(SAMPLE, probe["table"])
    share_1 = (probe["index_1"] - CELL[0]) / (CELL[1] - CELL[0])
    share_2 = (probe["index_2"] - CELL[2]) / (CELL[3] - CELL[2])
    blend = (corners[(CELL[0], CELL[2])] * (1 - share_1) * (1 - share_2) + corners[(CELL[0], CELL[3])] * (1 - share_1)
             * share_2 + corners[(CELL[1], CELL[2])] * share_1 * (1 - share_2) + corners[(CELL[1], CELL[3])] * share_1
             * share_2)
    print(f"blend of the sample's corners {blend * 1e12:.3f} ps, index {probe['interpolated_ps']} ps")
    assert blend * 1e12 == pytest.approx(probe["interpolated_ps"], abs=0.02)


def test_probe_matches_second_simulation(second):
    probe, delays = second
    simulated = probe["simulated_ps"] * 1e-12
    for data, found in delays.items():
        own = found[probe["table"]]
        limit = max(RELATIVE_BOUND * abs(own), ABSOLUTE_BOUND)
        print(f"c2p={data}: second simulation {own * 1e12:.3f} ps, probe {simulated * 1e12:.3f} ps, "
              f"bound {limit * 1e12:.2f} ps")
        assert abs(own - simulated) <= limit

    # The other edge lies far enough away that a swapped edge would show
    other = "cell_fall" if probe["table"] == "cell_rise" else "cell_rise"
    separation = abs(delays[0][other] - delays[0][probe["table"]])
    print(f"{other} lies {separation * 1e12:.1f} ps away")
    assert separation > 2 * max(RELATIVE_BOUND * abs(simulated), ABSOLUTE_BOUND) + abs(
        probe["interpolated_ps"] - probe["simulated_ps"]) * 1e-12


def test_reported_miss_follows_from_the_second_simulation(second):
    probe, delays = second
    own = delays[0][probe["table"]]
    ratio = abs(probe["interpolated_ps"] * 1e-12 - own) / max(0.05 * abs(own), 2e-12)
    print(f"miss from the second simulation {ratio:.3f} of the bound, reported {probe['ratio']}")
    assert ratio > refine.SPLIT_RATIO
    assert ratio == pytest.approx(probe["ratio"], rel=0.25)
