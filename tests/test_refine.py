# Grid refinement: probes, splits, misses and the refined index file

import math
from fractions import Fraction

import pytest

from padmodels import refine
from padmodels.characterise import Characteriser, index_lines
from padmodels.refine import Entry, Index, Probe, RefineError
from padmodels.tables import ArcTables

# Slews down the rows, loads across; every corner and every interval differs
SLEWS = [0.1, 0.5, 2.5]
LOADS = [1.0, 3.0, 10.0]
PS = 1e-12
# A surface that is bilinear in every cell, so interpolation matches it wherever nothing is added
COEFFICIENTS = {"cell_rise": (0.20, 0.30, 0.10), "rise_transition": (0.15, 0.05, 0.20),
                "cell_fall": (0.25, 0.35, 0.12), "fall_transition": (0.18, 0.07, 0.25)}


def surface(name, slew, load):
    base, per_slew, per_load = COEFFICIENTS[name]
    return 1e-9 * (base + per_slew * slew) * (1 + per_load * load)


def on_grid(point, slews, loads):
    return point[0] in slews and point[1] in loads


def delta_for(ratio, value):
    """The offset that makes |offset| / (5% of value + offset) equal ratio, for a value well above 40 ps."""
    return ratio * 0.05 * value / (1 - ratio * 0.05)


class Fake:
    """A measurement of the surface, with offsets at chosen probe points or at every probe inside a region."""

    def __init__(self, offsets=None, region=None):
        self.offsets = offsets or {}
        self.region = region
        self.calls = []

    def __call__(self, points, loads):
        self.calls.append((list(points), list(loads)))
        found = {}
        for point in points:
            values = {name: surface(name, *point) for name in refine.TABLES}
            for (slew, load), added in self.offsets.items():
                if math.isclose(point[0], slew) and math.isclose(point[1], load):
                    for name, ratio in added.items():
                        values[name] += delta_for(ratio, values[name])

            # A probe never lies on a load column of the grid
            if self.region and point[1] not in loads:
                (low_1, high_1, low_2, high_2), name, share = self.region
                if low_1 < point[0] < high_1 and low_2 < point[1] < high_2:
                    values[name] *= 1 + share
            found[point] = values
        return found


# Probe and one-third coordinates, computed apart from the product code

PROBES = [(0.34, 2.2), (0.34, 7.2), (1.7, 2.2), (1.7, 7.2)]
THIRDS = [(0.1 + 0.4 / 3, 1 + 2 / 3), (0.1 + 0.4 / 3, 3 + 7 / 3), (0.5 + 2 / 3, 1 + 2 / 3), (0.5 + 2 / 3, 3 + 7 / 3)]


def test_probe_points_lie_at_three_fifths_of_each_interval():
    print("refine: probes of a 3 by 3 index at 0.6 of every interval")
    found = [refine.probe_point(cell) for cell in refine.cells(SLEWS, LOADS)]
    for got, expected in zip(found, PROBES):
        print(f"  probe {got} against {expected}")
        assert got == pytest.approx(expected)
    assert len(found) == 4


def test_one_third_points_lie_in_every_cell():
    print("refine: one third of every interval of both axes")
    found = refine.third_points(SLEWS, LOADS)
    assert len(found) == len(THIRDS)
    for got, expected in zip(found, THIRDS):
        assert got == pytest.approx(expected)


def test_interpolation_at_a_probe_reads_the_four_corners_of_its_cell():
    print("refine: bilinear value at the probe of the last cell, from its four corners in closed form")
    corners = {(0.5, 3.0): 2.9, (0.5, 10.0): 7.1, (2.5, 3.0): 4.4, (2.5, 10.0): 11.0}
    values = [[1.0, 2.0, 5.0], [1.5, 2.9, 7.1], [3.0, 4.4, 11.0]]
    by_hand = (corners[(0.5, 3.0)] * 0.4 * 0.4 + corners[(0.5, 10.0)] * 0.4 * 0.6
               + corners[(2.5, 3.0)] * 0.6 * 0.4 + corners[(2.5, 10.0)] * 0.6 * 0.6)
    from padmodels.tables import interpolate
    assert interpolate(SLEWS, LOADS, values, 1.7, 7.2) == pytest.approx(by_hand)


def test_midpoint_keeps_six_digits_and_refuses_an_interval_too_short():
    assert refine.midpoint(1.26, 2.5) == 1.88
    assert refine.midpoint(0.024, 0.048) == 0.036
    assert refine.midpoint(1.0, 1.0001) == 1.00005
    with pytest.raises(RefineError, match="too short"):
        refine.midpoint(1.0, 1.000001)


# Probes never meet the unseen points (design review D1)

def intervals(edges):
    return list(zip(edges, edges[1:]))


@pytest.mark.parametrize("splits", [1, 2, 3])
def test_no_probe_meets_a_cell_centre_or_a_third_after_splits(splits):
    print(f"refine: exact fractions of one interval split {splits} times")
    edges = [Fraction(0), Fraction(1)]
    probes = set()
    for number in range(splits + 1):
        probes |= {low + Fraction(3, 5) * (high - low) for low, high in intervals(edges)}
        if number < splits:
            edges = sorted(set(edges) | {(low + high) / 2 for low, high in intervals(edges)})
    centres = {(low + high) / 2 for low, high in intervals(edges)}
    thirds = {low + (high - low) / 3 for low, high in intervals(edges)}
    print(f"  {len(probes)} probes, {len(centres)} centres, {len(thirds)} thirds, {len(edges)} grid points")
    assert probes.isdisjoint(centres) and probes.isdisjoint(thirds) and probes.isdisjoint(edges)
    assert centres.isdisjoint(thirds)


@pytest.mark.parametrize("splits", [1, 2, 3])
def test_product_probes_keep_apart_from_centres_and_thirds_on_the_kit_grid(splits):
    print(f"refine: the last cell of the sg13g2 grid split {splits} times by the product code")
    slews, loads = [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5], [1.0, 2.0, 3.0, 4.0, 7.0, 10.0]
    probes = []
    for number in range(splits + 1):
        probes += [refine.probe_point(cell) for cell in refine.cells(slews, loads)]
        if number < splits:
            last = [cell for cell in refine.cells(slews, loads) if cell[1] == 2.5 and cell[3] == 10.0]
            slews, loads = refine.split(slews, loads, last)
    centres = [((low_1 + high_1) / 2, (low_2 + high_2) / 2) for low_1, high_1, low_2, high_2 in
               refine.cells(slews, loads)]
    thirds = refine.third_points(slews, loads)
    for axis, index in ((0, slews), (1, loads)):
        width = min(high - low for low, high in intervals(index))
        nearest = min(abs(probe[axis] - other[axis]) for probe in probes for other in centres + thirds)
        print(f"  axis {axis + 1}: nearest probe to a centre or third {nearest:.4g}, shortest interval {width:.4g}")
        assert nearest > 0.01 * width


# Splits and the miss threshold

def test_miss_just_past_half_the_bound_splits_its_cell():
    print("refine: cell_rise at the last probe misses by 0.5005 of the bound")
    fake = Fake({(1.7, 7.2): {"cell_rise": 0.5005}})
    found = refine.refine(SLEWS, LOADS, fake)
    assert found.rounds == 1
    assert found.index_1 == [0.1, 0.5, 1.5, 2.5] and found.index_2 == [1.0, 3.0, 6.5, 10.0]
    assert found.added_1 == [1.5] and found.added_2 == [6.5]
    assert len(found.probes) == 4 + 8
    assert found.worst_before.point == pytest.approx((1.7, 7.2))
    assert found.worst_before.worst == (pytest.approx(0.5005, rel=1e-6), "cell_rise")
    assert found.worst_after.worst[0] < 1e-6
    assert not found.misses() and not found.left_out()


def test_miss_just_under_half_the_bound_leaves_the_grid():
    print("refine: cell_rise at the last probe misses by 0.4995 of the bound")
    fake = Fake({(1.7, 7.2): {"cell_rise": 0.4995}})
    found = refine.refine(SLEWS, LOADS, fake)
    assert found.rounds == 0
    assert (found.index_1, found.index_2) == (SLEWS, LOADS)
    assert len(found.probes) == 4
    assert found.worst_after.worst == (pytest.approx(0.4995, rel=1e-6), "cell_rise")


@pytest.mark.parametrize("first, second", [(0.8, 0.6), (0.6, 0.8)])
def test_worst_miss_is_picked_from_unequal_misses_in_either_order(first, second):
    print(f"refine: misses of {first} and {second} in two cells")
    fake = Fake({(0.34, 2.2): {"fall_transition": first}, (1.7, 7.2): {"cell_fall": second}})
    found = refine.refine(SLEWS, LOADS, fake)
    worst = found.worst_before
    expected = ((0.34, 2.2), "fall_transition") if first > second else ((1.7, 7.2), "cell_fall")
    print(f"  worst before {worst.worst[0]:.3f} at {worst.point}")
    assert worst.point == pytest.approx(expected[0]) and worst.worst[1] == expected[1]
    assert worst.worst[0] == pytest.approx(0.8, rel=1e-6)
    assert found.added_1 == [0.3, 1.5] and found.added_2 == [2.0, 6.5]


@pytest.mark.parametrize("order", [refine.TABLES, tuple(reversed(refine.TABLES))])
def test_worst_table_of_a_probe_in_either_order(order):
    simulated = {name: 1e-9 for name in order}
    interpolated = {name: 1e-9 * (1 + {"cell_rise": 0.01, "fall_transition": 0.03}.get(name, 0.0)) for name in order}
    probe = Probe(1, (0, 1, 0, 1), (0.6, 0.6), simulated, interpolated)
    assert probe.worst == (pytest.approx(0.6), "fall_transition")
    assert probe.misses()


@pytest.mark.parametrize("ratios", [(0.9, 0.7), (0.7, 0.9)])
def test_worst_probe_of_a_table_in_either_order(ratios):
    probes = [Probe(1, (index, index + 1, 0, 1), (index + 0.6, 0.6), {"cell_rise": 1e-9},
                    {"cell_rise": 1e-9 * (1 + 0.05 * ratio)}) for index, ratio in enumerate(ratios)]
    for ordered in (probes, list(reversed(probes))):
        assert refine.worst_probe(ordered, "cell_rise").ratios["cell_rise"] == pytest.approx(0.9)


@pytest.mark.parametrize("interpolated, ratio, misses", [(1.2, 0.45, False), (1.4, 0.55, True),
                                                        (-0.6, 0.45, False), (-0.8, 0.55, True)])
def test_probe_of_a_delay_near_zero_takes_the_absolute_floor(interpolated, ratio, misses):
    probe = Probe(1, (0, 1, 0, 1), (0.6, 0.6), {"cell_rise": 0.3 * PS}, {"cell_rise": interpolated * PS})
    assert probe.ratios["cell_rise"] == pytest.approx(ratio)
    assert probe.misses() == misses


def test_table_that_still_misses_after_the_last_round_is_left_out():
    print("refine: cell_rise off by 20% everywhere inside the last cell")
    fake = Fake(region=((0.5, 2.5, 3.0, 10.0), "cell_rise", 0.2))
    found = refine.refine(SLEWS, LOADS, fake, progress=print)
    print(f"  index_1 {found.index_1}\n  index_2 {found.index_2}")
    assert found.rounds == refine.ROUNDS
    misses = found.misses()
    assert list(misses) == ["cell_rise"]
    assert misses["cell_rise"].ratios["cell_rise"] > refine.SPLIT_RATIO
    assert found.left_out() == ["cell_rise", "rise_transition"]
    assert found.added_1 == [0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25]
    assert found.added_2 == [3.875, 4.75, 5.625, 6.5, 7.375, 8.25, 9.125]


def share_for(ratio):
    """The share above the surface that makes a probe miss by ratio of the 5% bound, for a value well above 40 ps."""
    return 0.05 * ratio / (1 - 0.05 * ratio)


@pytest.mark.parametrize("ratio, left_out", [(0.5005, ["cell_rise", "rise_transition"]), (0.4995, [])])
def test_left_out_limit_after_the_last_round_in_either_direction(ratio, left_out):
    print(f"refine: cell_rise off by {ratio} of the bound at every probe inside the last cell, through every round")
    fake = Fake(region=((0.5, 2.5, 3.0, 10.0), "cell_rise", share_for(ratio)))
    found = refine.refine(SLEWS, LOADS, fake)
    last = [probe for probe in found.judged.values() if probe.ratios["cell_rise"] > 1e-6]
    print(f"  {found.rounds} rounds; the last probes in the cell miss by "
          f"{min(probe.ratios['cell_rise'] for probe in last):.5f} to {max(probe.ratios['cell_rise'] for probe in last):.5f}")
    assert all(probe.ratios["cell_rise"] == pytest.approx(ratio, abs=1e-6) for probe in last)
    assert found.rounds == (refine.ROUNDS if left_out else 0)
    assert found.left_out() == left_out
    assert list(found.misses()) == left_out[:1]
    entry = refine.entry_of("sg13g2_IOPadOut4mA", "typ", ArcTables("c2p", "pad", "combinational", "positive_unate",
                                                                    SLEWS, LOADS), found, 1, 1.0, "case")
    assert [record["table"] for record in entry.left_out] == left_out[:1]


# Garbled or missing probe results

def broken(change):
    def measure(points, loads):
        found = Fake()(points, loads)
        off_grid = [point for point in points if not on_grid(point, SLEWS, LOADS)]
        if off_grid:
            change(found, off_grid[0])
        return found
    return measure


@pytest.mark.parametrize("change, words", [
    (lambda found, point: found.pop(point), "no result at 0.34, 2.2"),
    (lambda found, point: found[point].pop("fall_transition"), "fall_transition at 0.34, 2.2 is None"),
    (lambda found, point: found[point].update(cell_rise=float("nan")), "cell_rise at 0.34, 2.2 is nan"),
    (lambda found, point: found[point].update(cell_fall="1e-9"), "cell_fall at 0.34, 2.2 is '1e-9'"),
    (lambda found, point: found.update({point: None}), "no result at 0.34, 2.2"),
])
def test_garbled_or_missing_probe_result_fails(change, words):
    with pytest.raises(RefineError) as failed:
        refine.refine(SLEWS, LOADS, broken(change), what="case")
    print(f"  {failed.value}")
    assert words in str(failed.value) and "probes of round 1" in str(failed.value)


def test_missing_grid_value_fails():
    def measure(points, loads):
        found = Fake()(points, loads)
        found.pop((2.5, 10.0), None)
        return found
    with pytest.raises(RefineError, match="no result at 2.5, 10"):
        refine.refine(SLEWS, LOADS, measure)


# Refined index file

def entry(**changes):
    fields = dict(pad="sg13g2_IOPadOut4mA", corner="typ", related="c2p", pin="pad", kind="combinational",
                  run="refine test",
                  index_1=[0.1, 0.5, 1.5, 2.5], index_2=[1.0, 3.0, 10.0], added_1=[1.5], added_2=[], rounds=1,
                  probes=6, worst_before={"ratio": 0.61, "table": "cell_rise", "index_1": 1.7, "index_2": 7.2},
                  worst_after={"ratio": 0.2, "table": "cell_fall", "index_1": 1.9, "index_2": 7.2}, left_out=[],
                  points=11, core_seconds=12.5)
    fields.update(changes)
    return Entry(**fields)


def test_index_round_trips(tmp_path):
    path = Index([entry(), entry(corner="slow")]).write(tmp_path / "index.toml", "refine test")
    found = Index.read(path)
    print(path.read_text())
    assert found.run == "refine test"
    assert found.entries == {key: value for key, value in Index([entry(), entry(corner="slow")]).entries.items()}
    assert found.get("sg13g2_IOPadOut4mA", "typ", "c2p", "pad", "combinational", (SLEWS, LOADS)) == entry()
    assert found.get("sg13g2_IOPadOut4mA", "fast", "c2p", "pad", "combinational", (SLEWS, LOADS)) is None


@pytest.mark.parametrize("text, words", [
    ("generator = 'padmodels refine'\nrun = 'x'\n[[arc]\n", "is garbled"),
    ("run = 'x'\n", "names no generator"),
    ("generator = 'padmodels refine'\nrun = ''\n", "names no generator"),
    ("generator = 'padmodels refine'\nrun = 'x'\narc = 3\n", "not an array of tables"),
    ("generator = 'padmodels refine'\nrun = 'x'\nextra = 1\n", "unknown keys extra"),
])
def test_garbled_index_file_fails(tmp_path, text, words):
    path = tmp_path / "index.toml"
    path.write_text(text)
    with pytest.raises(RefineError) as failed:
        Index.read(path)
    print(f"  {failed.value}")
    assert words in str(failed.value) and str(path) in str(failed.value)


@pytest.mark.parametrize("old, new, words", [
    ("index_1 = [0.1, 0.5, 1.5, 2.5]", "index_1 = [0.1, 1.5, 0.5, 2.5]", "does not rise"),
    ("index_1 = [0.1, 0.5, 1.5, 2.5]", "index_1 = [0.1, 0.5, nan, 2.5]", "not a list of numbers"),
    ("index_2 = [1.0, 3.0, 10.0]", "index_2 = []", "not a list of numbers"),
    ("added_1 = [1.5]", "added_1 = [1.6]", "added_1 holds points that its index lacks"),
    ("rounds = 1", "rounds = 4", "more than 3"),
    ("probes = 6", "probes = -1", "not a count"),
    ("probes = 6", "probes = 6.0", "not a count"),
    ('kind = "combinational"', 'kind = "setup_rising"', "the kind 'setup_rising'"),
    ('worst_before = { ratio = 0.61, table = "cell_rise"', 'worst_before = { ratio = "x", table = "cell_rise"',
     "ratio is 'x'"),
    ('table = "cell_fall"', 'table = "cell_slew"', "names the table 'cell_slew'"),
    ("core_seconds = 12.5", "core_seconds = -1.0", "core_seconds is -1.0"),
    ("left_out = []", "left_out = [3]", "a left_out record is not a table"),
    ("points = 11\n", "", "has no points"),
    ('kind = "combinational"\nrun = "refine test"', 'kind = "combinational"\nrun = ""', "has no run name"),
    ("points = 11\n", "points = 11\nspare = 1\n", "unknown keys spare"),
])
def test_garbled_index_entry_fails(tmp_path, old, new, words):
    path = Index([entry()]).write(tmp_path / "index.toml", "refine test")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RefineError) as failed:
        Index.read(path)
    print(f"  {failed.value}")
    assert words in str(failed.value)


def test_repeated_index_entry_fails(tmp_path):
    path = Index([entry()]).write(tmp_path / "index.toml", "refine test")
    text = path.read_text()
    path.write_text(text + text[text.index("[[arc]]"):])
    with pytest.raises(RefineError, match="appears twice"):
        Index.read(path)


def test_missing_index_file_fails(tmp_path):
    with pytest.raises(RefineError, match="cannot be read"):
        Index.read(tmp_path / "absent.toml")


def test_index_that_is_not_the_kit_grid_with_its_additions_fails(tmp_path):
    index = Index.read(Index([entry()]).write(tmp_path / "index.toml", "refine test"))
    with pytest.raises(RefineError, match="is not the kit's"):
        index.get("sg13g2_IOPadOut4mA", "typ", "c2p", "pad", "combinational", ([0.1, 0.6, 2.5], LOADS))


def test_committed_index_reads_back():
    print("refine: the committed sg13g2 index reads back")
    index = Index.read(refine.data_path("sg13g2_index.toml"))
    assert index.run and index.entries


# Tables on an index in a characterisation

def test_characterisation_leaves_out_the_listed_edge_and_says_so(tmp_path):
    print("tabulate: a refined entry whose cell_rise still misses")
    record = {"ratio": 0.73, "table": "cell_rise", "index_1": 1.7, "index_2": 7.2, "simulated_ps": 10.0,
              "interpolated_ps": 12.0}
    refined = entry(index_1=list(SLEWS), index_2=list(LOADS), added_1=[], left_out=[record])
    kit_only = ArcTables("c2p", "pad", "combinational", "positive_unate", list(SLEWS), list(LOADS), refined="r")
    assert index_lines(kit_only) == ["index of c2p to pad combinational: the kit's grid, which padmodels refine "
                                     "(run r) probed and left as it was"]
    characteriser = Characteriser(None, None, tmp_path, index=Index([refined], run="refine test"))
    fake = Fake()
    arc = ArcTables("c2p", "pad", "combinational", "positive_unate", list(SLEWS), list(LOADS))
    characteriser.tabulate(arc, refined, lambda points, loads, account: fake(points, loads), "case", print)
    assert sorted(arc.tables) == ["cell_fall", "fall_transition"]
    assert len(fake.calls) == 1 and len(fake.calls[0][0]) == 9
    lines = index_lines(arc)
    print("\n".join(f"  {line}" for line in lines))
    assert "the kit's grid, which padmodels refine (run refine test) probed" in lines[0]
    assert lines[1].startswith("left out: cell_rise and rise_transition of c2p to pad combinational")
    assert "0.730 of the bound at 1.7, 7.2" in lines[1]


def test_refining_characterisation_moves_the_index_and_counts_its_cost(tmp_path):
    print("tabulate: refinement of one arc with a miss at the last probe")
    characteriser = Characteriser(None, None, tmp_path, refining=True)
    fake = Fake({(1.7, 7.2): {"rise_transition": 0.7}})

    def measure(points, loads, account):
        if account is not None:
            account["points"] += len(points)
        return fake(points, loads)

    arc = ArcTables("c2p", "pad", "combinational", "positive_unate", list(SLEWS), list(LOADS))
    characteriser.tabulate(arc, None, measure, "case", print)
    assert arc.index_1 == [0.1, 0.5, 1.5, 2.5] and arc.index_2 == [1.0, 3.0, 6.5, 10.0]
    assert len(arc.tables["cell_rise"]) == 4 and len(arc.tables["cell_rise"][0]) == 4
    assert arc.tables["cell_rise"][2][2] == pytest.approx(surface("cell_rise", 1.5, 6.5))
    assert arc.cost["points"] == 4 + 7 + 8
    assert not arc.left_out
    assert "refined here in 1 rounds with 12 probes" in index_lines(arc)[0]


def test_kit_grid_without_a_refined_entry_is_named(tmp_path):
    arc = ArcTables("pad", "p2c", "combinational", "positive_unate", list(SLEWS), list(LOADS))
    assert index_lines(arc) == ["index of pad to p2c combinational: the kit's grid, unprobed, since padmodels refine "
                                "wrote no refined index for it and the kit's grid was asked for (padmodels run "
                                "--kit-grid)"]


def test_pending_row_names_the_arc_and_its_error():
    record = {"ratio": 0.73, "table": "fall_transition", "index_1": 1.7, "index_2": 7.2}
    row = refine.pending_row(entry(left_out=[record]), record)
    print(f"  {row}")
    assert row.startswith("padmodels:arc:sg13g2_IOPadOut4mA/typ/c2p-pad/combinational/fall_transition  unmet: ")
    assert "by 0.730 of the bound" in row and "cell_fall and fall_transition are left out" in row


# A knee that the probe under-reads

def knee(slew, size):
    """cell_rise of the surface times 1 + size * exp(-(slew - 0.5) / 0.2) above 0.5 ns, flat in that factor below."""
    return 1 + size * math.exp(-(max(slew, 0.5) - 0.5) / 0.2)


def knee_ratio(share, size):
    """Bound ratio of the straight line from 0.5 to 2.5 ns against the knee at a share of that interval, in closed
    form apart from the product code."""
    def shape(slew):
        return (0.20 + 0.30 * slew) * knee(slew, size)
    slew = 0.5 + 2.0 * share
    line = shape(0.5) + share * (shape(2.5) - shape(0.5))
    return abs(line - shape(slew)) / (0.05 * shape(slew))


@pytest.mark.xfail(strict=True, reason="listed miss: a probe at 0.6 of an interval under-reads a knee near the "
                                       "interval's low end, so a cell that passes at 0.45 of the bound misses by "
                                       "about 0.9 at one third of its slew interval")
def test_refined_table_holds_half_the_bound_at_every_third_point():
    low, high = 0.0, 1.0
    for _ in range(60):
        size = (low + high) / 2
        low, high = (size, high) if knee_ratio(0.6, size) < 0.45 else (low, size)
    print(f"refine: knee of size {size:.4f}: {knee_ratio(0.6, size):.3f} of the bound at the probe, "
          f"{knee_ratio(1 / 3, size):.3f} at one third")
    assert knee_ratio(1 / 3, size) > 0.6

    def measure(points, loads):
        found = Fake()(points, loads)
        for point in points:
            found[point]["cell_rise"] *= knee(point[0], size)
        return found

    refined = refine.refine(SLEWS, LOADS, measure)
    assert refined.rounds == 0
    table = refined.table("cell_rise")
    from padmodels.tables import bound_ratio, interpolate
    worst = max(bound_ratio(interpolate(refined.index_1, refined.index_2, table, slew, load),
                            surface("cell_rise", slew, load) * knee(slew, size))
                for slew, load in refine.third_points(refined.index_1, refined.index_2))
    print(f"  worst one-third point {worst:.3f} of the bound")
    assert worst <= refine.SPLIT_RATIO


@pytest.mark.parametrize("text", [None, "generator = 'padmodels refine'\nrun = 'x'\n[[arc]]\npad = 3\n"])
def test_run_on_a_garbled_or_missing_index_stops_before_simulating(kit, tmp_path, capsys, text):
    from padmodels import cli
    path = tmp_path / "index.toml"
    if text is not None:
        path.write_text(text)
    code = cli.main(["run", "--index", str(path), "--build", str(tmp_path / "build")])
    printed = capsys.readouterr()
    print(printed.err, end="")
    assert code == 1
    assert f"refined index {path}" in printed.err
    assert not (tmp_path / "build" / "cache").exists()


@pytest.mark.parametrize("typ, slow", [((0.61, 0.2), (0.9, 0.45)), ((0.9, 0.45), (0.61, 0.2))])
def test_report_totals_take_the_worst_miss_of_unequal_entries_in_either_order(tmp_path, typ, slow):
    print(f"refine report: misses before and after of {typ} at typ and {slow} at slow")

    def record(ratio, table):
        return {"ratio": ratio, "table": table, "index_1": 1.7, "index_2": 7.2}
    entries = [entry(worst_before=record(typ[0], "cell_rise"), worst_after=record(typ[1], "cell_fall")),
               entry(corner="slow", worst_before=record(slow[0], "cell_rise"), worst_after=record(slow[1], "cell_fall"))]
    for ordered in (entries, list(reversed(entries))):
        index = Index(ordered, run="refine test", path=tmp_path / "index.toml")
        text = refine.write_report(index, tmp_path / "report.md", {"pad": "pad"}, ["sg13g2_IOPadOut4mA"]).read_text()
        rows = [line for line in text.splitlines() if line.startswith("| combinational |")]
        print("\n".join(f"  {row}" for row in rows))
        assert rows == ["| combinational | 2 | 6 | 0.900 | 0.450 | 22 | 25.0 |"] * 2


def test_report_names_every_run_of_its_entries(tmp_path):
    path = tmp_path / "index.toml"
    index = Index([entry(), entry(corner="slow", run="refine later")], run="refine later", path=path)
    report = refine.write_report(index, tmp_path / "report.md", {"pad": "pad"}, ["sg13g2_IOPadOut4mA"])
    text = report.read_text()
    print(text.splitlines()[2][:120])
    assert '(runs "refine later", "refine test")' in text
    assert text.count("| combinational | 2 | 6 | 0.610 | 0.200 | 22 | 25.0 |") == 2
