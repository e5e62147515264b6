# The refined index checked whole against the kit data, and its count of entries per pad and corner

import re

import pytest

from padmodels import refine
from padmodels.characterise import Characteriser
from padmodels.refine import Entry, Index, RefineError

PAD = "sg13g2_IOPadOut4mA"
COMMITTED = refine.data_path("sg13g2_index.toml")


def kit_entry(kit, pad=PAD, corner="typ", arc=("c2p", "pad", "combinational"), added_1=(), added_2=(), **changes):
    """An entry on the kit's grid of the arc, with the added points joined to its axes; a pad or corner that the kit
    does not hold takes the grid of Out4mA at typ."""
    known = pad in kit.data["pads"]["signal"] and corner in kit.corners
    slews, loads = kit.grids(pad, corner)[arc] if known else kit.grids(PAD, "typ")[("c2p", "pad", "combinational")]
    record = {"ratio": 0.2, "table": "cell_rise", "index_1": 0.5, "index_2": 2.0}
    fields = dict(pad=pad, corner=corner, related=arc[0], pin=arc[1], kind=arc[2], run="refine test",
                  index_1=sorted(set(slews) | set(added_1)), index_2=sorted(set(loads) | set(added_2)),
                  added_1=list(added_1), added_2=list(added_2), rounds=1 if added_1 or added_2 else 0, probes=30,
                  worst_before=record, worst_after=record, left_out=[], points=30, core_seconds=1.0)
    fields.update(changes)
    return Entry(**fields)


def refused(kit, entries, words):
    with pytest.raises(RefineError) as failed:
        Index(entries, path="case.toml").check_kit(kit)
    print(f"  {failed.value}")
    for word in words:
        assert word in str(failed.value)
    return str(failed.value)


# Entries against the kit data

def test_committed_index_matches_the_kit(kit):
    index = Index.read(COMMITTED)
    assert index.check_kit(kit) is index
    print(f"  {len(index.entries)} entries of {len(index.counts())} pads and corners match kit sg13g2")


def test_entry_of_a_pad_the_kit_does_not_hold_is_named(kit):
    print("refined index: an entry of sg13g2_IOPadIn_ beside a good one")
    message = refused(kit, [kit_entry(kit), kit_entry(kit, pad="sg13g2_IOPadIn_")],
                      ["sg13g2_IOPadIn_ at typ, c2p to pad combinational: kit sg13g2 holds no signal pad "
                       "'sg13g2_IOPadIn_'"])
    assert f"{PAD} at typ" not in message


def test_entry_of_a_corner_the_kit_does_not_hold_is_named(kit):
    refused(kit, [kit_entry(kit, corner="nominal")], [f"{PAD} at nominal, c2p to pad combinational: kit sg13g2 has no "
                                                      "corner 'nominal'"])


def test_entry_of_an_arc_the_kit_does_not_hold_is_named(kit):
    refused(kit, [kit_entry(kit, related="c2p_en", kind="three_state_enable")],
            [f"{PAD} at typ, c2p_en to pad three_state_enable: the kit library of typ has no c2p_en to pad "
             f"three_state_enable arc of {PAD}"])


@pytest.mark.parametrize("axis", [1, 2])
def test_point_outside_the_kit_grid_and_its_added_points_is_named(kit, axis):
    good = kit_entry(kit)
    stray = 0.75 if axis == 1 else 5.5
    changes = {f"index_{axis}": sorted(getattr(good, f"index_{axis}") + [stray])}
    print(f"  index_{axis} holds {stray}, which added_{axis} does not list")
    refused(kit, [kit_entry(kit, **changes)], [f"{PAD} at typ, c2p to pad combinational: index_{axis}",
                                               "is not the kit's", "with the added []"])


def test_added_point_that_is_a_kit_point_is_named(kit):
    slews, _ = kit.grids(PAD, "typ")[("c2p", "pad", "combinational")]
    refused(kit, [kit_entry(kit, added_1=[slews[2]])], [f"added_1 [{slews[2]}] holds the kit's own points"])


def test_every_fault_of_the_index_is_named_at_once(kit):
    message = refused(kit, [kit_entry(kit, pad="sg13g2_IOPadIn_"), kit_entry(kit, corner="nominal"),
                            kit_entry(kit, corner="slow", index_2=[1.0, 2.0])], [])
    assert len(message.splitlines()) == 4
    assert "run padmodels refine again for the pads and corners named" in message.splitlines()[0]


def test_refinement_passes_over_the_entries_that_it_replaces(kit):
    stale = kit_entry(kit, index_2=[1.0, 2.0])
    Index([stale, kit_entry(kit, corner="slow")]).check_kit(kit, skip={(PAD, "typ")})
    with pytest.raises(RefineError, match="is not the kit's"):
        Index([stale]).check_kit(kit, skip={(PAD, "slow")})


# Count of entries per pad and corner

def committed_copy(tmp_path):
    path = tmp_path / "index.toml"
    path.write_text(COMMITTED.read_text())
    return path, path.read_text()


def arc_starts(text):
    return [match.start() for match in re.finditer(r"^\[\[arc\]\]$", text, re.M)]


def test_written_index_states_its_count_and_reads_back(kit, tmp_path):
    entries = [kit_entry(kit), kit_entry(kit, corner="slow"), kit_entry(kit, pad="sg13g2_IOPadInOut30mA"),
               kit_entry(kit, pad="sg13g2_IOPadInOut30mA", arc=("pad", "p2c", "combinational"))]
    path = Index(entries).write(tmp_path / "index.toml", "refine test")
    text = path.read_text()
    print(text[:text.index("[[arc]]")])
    assert "[count]\nsg13g2_IOPadInOut30mA = { typ = 2 }\nsg13g2_IOPadOut4mA = { slow = 1, typ = 1 }\n" in text
    assert text.index("[count]") < text.index("[[arc]]")
    assert Index.read(path).counts() == {("sg13g2_IOPadInOut30mA", "typ"): 2, (PAD, "slow"): 1, (PAD, "typ"): 1}


def test_empty_index_reads_back(tmp_path):
    path = Index().write(tmp_path / "index.toml", "refine test")
    assert Index.read(path).entries == {}


@pytest.mark.parametrize("keep", ["last", "group"])
def test_index_cut_at_an_entry_boundary_is_refused(tmp_path, keep):
    path, text = committed_copy(tmp_path)
    starts = arc_starts(text)
    if keep == "last":
        # Cut off the last entry of the file
        cut = text[:starts[-1]]
    else:
        # Cut off every entry of the last pad and corner of the file
        entries = Index.read(path)
        last = sorted(entries.entries)[-1][:2]
        count = entries.counts()[last]
        cut = text[:starts[-count]]
    path.write_text(cut)
    last = sorted(Index.read(COMMITTED).entries)[-1]
    print(f"  cut before {'the last entry' if keep == 'last' else 'the last pad and corner'}, {last[0]} at {last[1]}")
    with pytest.raises(RefineError) as failed:
        Index.read(path)
    print(f"  {failed.value}")
    stated = Index.read(COMMITTED).counts()[last[:2]]
    held = stated - 1 if keep == "last" else 0
    assert (f"holds {held} [[arc]] entries of {last[0]} at {last[1]} where its [count] states {stated}, so it was cut "
            "short or edited") in str(failed.value)


def test_index_with_an_entry_past_its_count_is_refused(tmp_path):
    path, text = committed_copy(tmp_path)
    first = arc_starts(text)[0]
    block = text[first:arc_starts(text)[1]].replace('corner = "fast"', 'corner = "typ"', 1).replace(
        'pad = "sg13g2_IOPadIn"', 'pad = "sg13g2_IOPadOut30mA"', 1).replace('related = "pad"', 'related = "x"', 1)
    path.write_text(text + "\n" + block)
    with pytest.raises(RefineError, match="holds 2 \\[\\[arc\\]\\] entries of sg13g2_IOPadOut30mA at typ where its "
                                          "\\[count\\] states 1"):
        Index.read(path)


@pytest.mark.parametrize("old, new, words", [
    ("[count]\n", "[counted]\n", "unknown keys counted"),
    ("sg13g2_IOPadIn = { fast = 1, slow = 1, typ = 1 }", "sg13g2_IOPadIn = { fast = 0, slow = 1, typ = 1 }",
     "the [count] of sg13g2_IOPadIn at fast is 0, not a positive count"),
    ("sg13g2_IOPadIn = { fast = 1, slow = 1, typ = 1 }", "sg13g2_IOPadIn = { fast = '1', slow = 1, typ = 1 }",
     "the [count] of sg13g2_IOPadIn at fast is '1', not a positive count"),
    ("sg13g2_IOPadIn = { fast = 1, slow = 1, typ = 1 }", "sg13g2_IOPadIn = { fast = true, slow = 1, typ = 1 }",
     "is True, not a positive count"),
    ("sg13g2_IOPadIn = { fast = 1, slow = 1, typ = 1 }", "sg13g2_IOPadIn = 3", "is not a table of corners"),
    ("sg13g2_IOPadIn = { fast = 1, slow = 1, typ = 1 }",
     "sg13g2_IOPadIn = { fast = 1, slow = 1, typ = 1 }\nsg13g2_IOPadIn_ = { typ = 1 }",
     "holds 0 [[arc]] entries of sg13g2_IOPadIn_ at typ where its [count] states 1"),
])
def test_garbled_count_is_refused(tmp_path, old, new, words):
    path, text = committed_copy(tmp_path)
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RefineError) as failed:
        Index.read(path)
    print(f"  {failed.value}")
    assert words in str(failed.value)


def test_index_without_a_count_is_refused(tmp_path):
    path, text = committed_copy(tmp_path)
    start, end = text.index("# Entries per pad"), text.index("[[arc]]")
    path.write_text(text[:start] + text[end:])
    with pytest.raises(RefineError, match="states no \\[count\\] of its entries per pad and corner"):
        Index.read(path)


# A pad and corner with no refined entry

def test_pad_and_corner_with_no_entry_needs_the_kit_grid(kit):
    index = Index.read(COMMITTED)
    with pytest.raises(RefineError) as failed:
        index.require([PAD, "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA"], ["typ", "slow"])
    print(f"  {failed.value}")
    assert (f"holds no entry of sg13g2_IOPadOut30mA at slow, sg13g2_IOPadTriOut16mA at slow; run padmodels refine "
            "for them, or give --kit-grid to run them on the kit's grid, unprobed") in str(failed.value)
    assert index.require([PAD, "sg13g2_IOPadOut30mA"], ["typ", "slow"], kit_grid=True) == [
        ("sg13g2_IOPadOut30mA", "slow")]
    assert index.require(kit.data["pads"]["proof"], ["typ", "slow", "fast"]) == []


def test_kit_with_no_index_needs_the_kit_grid():
    with pytest.raises(RefineError, match="the kit names no refined index, so no pad and corner has a refined entry "
                                          "\\(sg13g2_IOPadOut4mA at typ\\); give --kit-grid"):
        Index().require([PAD], ["typ"])


def test_arc_with_no_entry_takes_the_kit_grid_only_when_asked(kit, tmp_path):
    corner, pad = kit.corner("typ"), kit.pad("sg13g2_IOPadInOut30mA")
    index = Index([kit_entry(kit, pad=pad.name)], path="case.toml")
    arc = ("pad", "p2c", "combinational")
    with pytest.raises(RefineError) as failed:
        Characteriser(kit, None, tmp_path, index=index).grid(pad, corner, *arc)
    print(f"  {failed.value}")
    assert ("holds no entry of sg13g2_IOPadInOut30mA at typ, pad to p2c combinational; run padmodels refine for this "
            "pad and corner, or give --kit-grid") in str(failed.value)
    slews, loads = kit.grids(pad.name, "typ")[arc]
    assert Characteriser(kit, None, tmp_path, index=index, kit_grid=True).grid(pad, corner, *arc) == (
        list(slews), list(loads), None)
