# Layout extraction of the GPIO pad

import copy
import json
import os
import re
import shutil
import time
from collections import Counter
from pathlib import Path

import pytest

from padmodels import netlist
from padmodels.errors import KitError
from padmodels.extraction import RECORD, Extractor, changed_files, extract, flat
from padmodels.kits import load

from stand_ins import put_first, stand_in

PAD = "sky130_fd_io__top_gpiov2"
ESD = "sky130_fd_pr__esd_nfet_g5v0d10v5"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
DEVICES = 967
LOCAL_SLIVERS = ("no current", "sky130_fd_pr__res_generic_l1", "layout", "")


@pytest.fixture(scope="module")
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the sky130 kit cannot be read")
    return load("sky130")


@pytest.fixture(scope="module")
def real(kit, tmp_path_factory):
    # Fail instead of skipping, because an extraction that cannot run has not passed
    for tool in ("klayout", "magic", "netgen"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    build = tmp_path_factory.mktemp("build")
    start = time.monotonic()
    extraction = extract(kit, build, PAD)
    print(f"extracted {PAD} in {time.monotonic() - start:.1f} s")
    return build, extraction


def copied(kit):
    """A kit object with its own copy of the kit data, so that a test can change it."""
    other = copy.copy(kit)
    other.data = copy.deepcopy(kit.data)
    return other


def fact(kit, key):
    return next(entry for entry in kit.data["extraction"]["facts"]
                if (entry["kind"], entry["model"], entry["layout"], entry["schematic"]) == key)




def lines(path):
    return [(number, line.split()) for number, line in netlist.logical_lines(path)
            if line.split() and not line.startswith("*")]


def instances(path):
    """(name, nodes, model) of every X and R line of a netlist."""
    found = []
    for _, words in lines(path):
        if words[0][0] in "XxRr":
            plain = [word for word in words[1:] if "=" not in word]
            found.append((words[0], plain[:-1], plain[-1]))
    return found


def compare(kit, folder):
    extractor = Extractor(kit, folder.parent)
    return extractor.compare(PAD, folder, extractor.inputs())


@pytest.fixture
def layout(real, tmp_path):
    """A folder holding a copy of the real run's layout netlists, Magic log and feedback, for compare()."""
    folder = tmp_path / "compare"
    folder.mkdir()
    for name in ("lvs.spice", "unique.spice", "magic.log", "feedback.txt"):
        shutil.copy(real[1].folder / name, folder)
    return folder


# Real extraction

def test_netgen_matches(real):
    _, extraction = real
    top = json.loads((extraction.folder / "netgen.json").read_text())[-1]
    sides = [dict(side) for side in top["devices"]]
    print(f"netgen devices {[sum(side.values()) for side in sides]}, nets {top['nets']}")
    assert not extraction.cached
    assert extraction.summary["netgen devices"] == DEVICES
    assert sides[0] == sides[1] and sum(sides[0].values()) == DEVICES
    assert top["nets"][0] == top["nets"][1] == extraction.summary["netgen nets"]
    assert "Circuits match uniquely" in (extraction.folder / "netgen.log").read_text()


def test_ports_follow_the_schematic(kit, real):
    _, extraction = real
    order = netlist.ports(kit.path("netlist"), PAD)
    header = next(words for _, words in lines(extraction.netlist) if words[0].lower() == ".subckt")
    print(f"{len(order)} ports: {' '.join(header[2:])}")
    assert header[1] == PAD
    assert header[2:] == order
    assert sorted(extraction.summary["ports"]) == sorted(order)


def test_capacitors_and_floating_nodes(kit, real):
    _, extraction = real
    order = set(netlist.ports(kit.path("netlist"), PAD))

    # Count the raw netlist's zero capacitors
    raw = Counter()
    for _, words in lines(extraction.folder / "extracted.spice"):
        if words[0][0] in "Cc":
            raw["zero" if flat.number(words[3]) == 0 else "other"] += 1

    # Sort the prepared netlist's nodes by what touches them
    touched, coupled, held = set(), set(), {}
    capacitors = 0
    for _, words in lines(extraction.netlist):
        if words[0].startswith("Rfloat_"):
            held[words[1]] = (words[2], flat.number(words[3]))
        elif words[0][0] in "Cc":
            capacitors += 1
            assert flat.number(words[3]) != 0, f"capacitor {words[0]} is zero"
            coupled.update(words[1:3])
    for name, nodes, _ in instances(extraction.netlist):
        if not name.startswith("Rfloat_"):
            touched.update(nodes)
    floating = coupled - touched - order - {"0"}
    print(f"capacitors {capacitors}, zero {raw['zero']} left out, floating nodes {len(floating)}, held {len(held)}")

    assert raw["zero"] > 0 and raw["zero"] == extraction.summary["zero capacitors"]
    assert capacitors == raw["other"] == extraction.summary["capacitors"]
    assert floating and set(held) == floating
    assert len(floating) == extraction.summary["floating nodes"]
    assert set(held.values()) == {("0", 1e9)}


def test_two_input_clamps_are_swapped(real):
    _, extraction = real
    models = Counter(model for _, _, model in instances(extraction.netlist))
    print(f"{ESD}: {extraction.summary['devices'][ESD]} in the layout, {models[ESD]} prepared")
    assert extraction.summary["swapped"] == 2
    assert extraction.summary["devices"][ESD] == 2
    assert models[ESD] == 0
    assert models[NFET] == extraction.summary["devices"][NFET] + 2
    assert "swapped 2" in extraction.netlist.read_text()[:2000]


def test_second_run_comes_from_the_cache(kit, real, tmp_path, monkeypatch):
    build, extraction = real
    stamp = extraction.netlist.stat().st_mtime_ns

    # Answer Magic's version as the real tool does, and fail any extraction
    marker = tmp_path / "magic.ran"
    real_magic = shutil.which("magic")
    put_first(monkeypatch, stand_in(tmp_path / "bin", "magic",
                                    f'if [ "$1" = "--version" ]; then exec "{real_magic}" --version; fi\n'
                                    f': > "{marker}"\nexit 1'))
    again = extract(kit, build, PAD)
    print(f"second run: cached {again.cached}, {again.netlist}")
    assert again.cached
    assert not marker.exists()
    assert again.netlist == extraction.netlist and again.key == extraction.key
    assert again.summary == extraction.summary and again.differences == extraction.differences
    assert extraction.netlist.stat().st_mtime_ns == stamp
    assert len(list((build / "extraction").iterdir())) == 1


def test_record_holds_a_digest_of_every_file(real):
    _, extraction = real
    record = json.loads((extraction.folder / RECORD).read_text())
    files = sorted(path.name for path in extraction.folder.iterdir() if path.name != RECORD)
    print(f"{len(record['files'])} files recorded: {', '.join(sorted(record['files']))}")
    assert sorted(record["files"]) == files
    assert extraction.netlist.name in files and "extracted.spice" in files
    assert not changed_files(extraction.folder, record)


def test_key_follows_the_extraction_table(kit, real, tmp_path):
    _, extraction = real
    other = copied(kit)
    assert Extractor(other, tmp_path).key(PAD) == extraction.key
    fact(other, LOCAL_SLIVERS)["reason"] += " and more"
    changed = Extractor(other, tmp_path).key(PAD)
    print(f"key {extraction.key[:16]}, with a changed reason {changed[:16]}")
    assert changed != extraction.key
    assert Extractor(kit, tmp_path).key("sky130_fd_io__top_gpio_ovtv2") != extraction.key


def test_key_follows_the_netgen_version(kit, real, tmp_path, monkeypatch):
    _, extraction = real
    put_first(monkeypatch, stand_in(tmp_path / "bin", "netgen", 'echo "Netgen 0.0 stand-in"'))
    changed = Extractor(kit, tmp_path).key(PAD)
    print(f"key {extraction.key[:16]}, with another netgen {changed[:16]}")
    assert changed != extraction.key


# Missing and failing tools

def test_missing_gds_fails(kit, tmp_path):
    other = copied(kit)
    other.data["extraction"]["gds"] = "libs.ref/sky130_fd_io/gds/absent.gds"
    missing = kit.folder / "libs.ref/sky130_fd_io/gds/absent.gds"
    print(f"extracting from {missing}")
    with pytest.raises(KitError, match=re.escape(str(missing))) as caught:
        extract(other, tmp_path, PAD)
    print(caught.value)
    assert "gds file is missing" in str(caught.value)
    assert kit.data["extraction"]["gds"] == "libs.ref/sky130_fd_io/gds/sky130_fd_io.gds"


KLAYOUT_WRITES = ('if [ "$1" = "-v" ]; then echo "KLayout 0.0 stand-in"; exit 0; fi\n'
                  'for word in "$@"; do case "$word" in out=*) : > "${word#out=}";; esac; done\n'
                  'echo "cut: stand-in"')


@pytest.mark.parametrize("klayout, magic, log, message", [
    (KLAYOUT_WRITES, 'echo "Magic 0.0 stand-in"\nexit 1', "magic.log", "magic exited with 1"),
    (KLAYOUT_WRITES, 'echo "Magic 0.0 stand-in"', "magic.log", "Magic stopped before the end of its script"),
    (KLAYOUT_WRITES, 'echo "extract: done"', "magic.log", "Magic wrote no extracted.spice"),
    ('echo "KLayout 0.0 stand-in"', 'echo "Magic 0.0 stand-in"', "cut.log", f"KLayout wrote no GDS for {PAD}"),
    ('echo "KLayout 0.0 stand-in"\nexit 1', 'echo "Magic 0.0 stand-in"', "cut.log", "klayout exited with 1"),
], ids=["magic exits 1", "magic stops early", "magic writes nothing", "klayout writes nothing", "klayout exits 1"])
def test_failing_tool_fails(kit, tmp_path, monkeypatch, klayout, magic, log, message):
    folder = tmp_path / "bin"
    stand_in(folder, "klayout", klayout)
    stand_in(folder, "magic", magic)
    put_first(monkeypatch, folder)
    print(f"extracting with stand-ins, expecting: {message}")
    with pytest.raises(KitError, match=re.escape(message)) as caught:
        extract(kit, tmp_path / "build", PAD)
    print(caught.value)
    assert caught.value.path.name == log and caught.value.path.is_file()
    assert str(caught.value.path) in str(caught.value)
    assert not list((tmp_path / "build").glob(f"extraction/*/{PAD}.extracted.spice"))


def test_missing_magic_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(stand_in(tmp_path / "bin", "klayout", 'echo "KLayout 0.0 stand-in"')))
    print("extracting without magic on PATH")
    with pytest.raises(KitError, match="magic is not installed"):
        extract(kit, tmp_path / "build", PAD)


@pytest.mark.parametrize("script, message", [
    ('echo "Netgen 0.0 stand-in"\nexit 1', "netgen exited with 1"),
    ('echo "Netgen 0.0 stand-in"', "netgen wrote no report"),
], ids=["exits 1", "writes nothing"])
def test_failing_netgen_fails(kit, layout, tmp_path, monkeypatch, script, message):
    put_first(monkeypatch, stand_in(tmp_path / "bin", "netgen", script))
    print(f"comparing with a stand-in netgen, expecting: {message}")
    with pytest.raises(KitError, match=re.escape(message)) as caught:
        compare(kit, layout)
    print(caught.value)
    assert caught.value.path == layout / "netgen.log"


# Comparison with the schematic

def test_copied_layout_compares_as_the_real_run(kit, real, layout):
    differences, summary = compare(kit, layout)
    print(f"{len(differences)} differences, netgen devices {summary['netgen devices']}")
    assert differences == real[1].differences
    assert summary["netgen devices"] == DEVICES
    assert not (layout / "differences.found.json").exists()


def change_count(step):
    def change(kit):
        fact(kit, LOCAL_SLIVERS)["count"] += step
    return change


def drop_fact(kit):
    facts = kit.data["extraction"]["facts"]
    facts.remove(fact(kit, LOCAL_SLIVERS))


def add_fact(kit):
    kit.data["extraction"]["facts"].append({"kind": "size", "model": "sky130_fd_pr__nfet_01v8", "layout": "w=1 l=1",
                                            "schematic": "", "count": 1, "reason": "a clamp that is not drawn"})


@pytest.mark.parametrize("change, listed", [
    (change_count(1), "no current sky130_fd_pr__res_generic_l1 layout  8"),
    (change_count(-1), "no current sky130_fd_pr__res_generic_l1 layout  8"),
    (drop_fact, "no current sky130_fd_pr__res_generic_l1 layout  8"),
    (add_fact, "size sky130_fd_pr__nfet_01v8 w=1 l=1  1"),
], ids=["count one more", "count one less", "fact left out", "fact never found"])
def test_fact_list_that_differs_fails(kit, real, layout, change, listed):
    other = copied(kit)
    change(other)
    print(f"comparing against changed facts, expecting: {listed}")
    with pytest.raises(KitError, match=re.escape(listed)) as caught:
        compare(other, layout)
    print(caught.value)
    found = layout / "differences.found.json"
    assert caught.value.path == layout / "netgen.out"
    assert str(found) in str(caught.value)
    rows = json.loads(found.read_text())
    assert rows == real[1].differences
    assert [*LOCAL_SLIVERS, 8] in rows


def test_fact_without_a_reason_fails(kit, layout):
    other = copied(kit)
    del fact(other, LOCAL_SLIVERS)["reason"]
    print("comparing against a fact without a reason")
    with pytest.raises(KitError, match="gives no reason"):
        compare(other, layout)


def test_fact_without_a_reason_names_the_kit_data_file(kit, layout):
    other = copied(kit)
    del fact(other, LOCAL_SLIVERS)["reason"]
    print("comparing against a fact without a reason")
    with pytest.raises(KitError, match=re.escape("sky130.toml")):
        compare(other, layout)


def test_garbled_fact_fails(kit, layout):
    other = copied(kit)
    fact(other, LOCAL_SLIVERS)["count"] = "eight"
    print("comparing against a fact with a garbled count")
    with pytest.raises(KitError, match="lacks kind, model, layout, schematic or count"):
        compare(other, layout)


def test_layout_without_one_transistor_fails(kit, layout):
    path = layout / "lvs.spice"
    text = path.read_text().split("\n")
    index = next(number for number, line in enumerate(text)
                 if line.startswith("X") and " sky130_fd_pr__nfet_01v8 " in line)
    end = index + 1
    while end < len(text) and text[end].startswith("+"):
        end += 1
    print(f"removing {text[index].split()[0]} from lvs.spice")
    path.write_text("\n".join(text[:index] + text[end:]))
    with pytest.raises(KitError, match="netgen does not match the layout") as caught:
        compare(kit, layout)
    print(caught.value)
    assert f"{DEVICES - 1} devices" in str(caught.value)
    assert caught.value.path == layout / "netgen.out"


def test_layout_with_another_port_fails(kit, layout):
    path = layout / "lvs.spice"
    text = path.read_text().split("\n")
    start = next(number for number, line in enumerate(text) if line.lower().startswith(".subckt"))
    end = start + 1
    while text[end].startswith("+"):
        end += 1
    for number in range(start, end):
        text[number] = re.sub(r"(?<=\s)IN_H(?=\s|$)", "IN_H_RENAMED", text[number])
    path.write_text("\n".join(text))
    print("comparing a layout whose port IN_H is renamed")
    with pytest.raises(KitError, match=re.escape("['IN_H', 'IN_H_RENAMED']")) as caught:
        compare(kit, layout)
    assert caught.value.path == path


# Netlist to simulate

def prepare(kit, real, tmp_path, source=None):
    _, extraction = real
    out = tmp_path / "prepared.spice"
    Extractor(kit, tmp_path).prepare(PAD, source or extraction.folder / "extracted.spice", kit.path("netlist"), out,
                                     copy.deepcopy(extraction.summary))
    return out


def test_prepare_of_the_copy_matches_the_real_run(kit, real, tmp_path):
    out = prepare(kit, real, tmp_path)
    print(f"prepared {out}")
    assert out.read_text() == real[1].netlist.read_text()


@pytest.mark.parametrize("count", [1, 3])
def test_swap_count_off_by_one_fails(kit, real, tmp_path, count):
    other = copied(kit)
    other.data["extraction"]["swap"]["count"] = count
    print(f"preparing with a swap count of {count}")
    with pytest.raises(KitError, match=f"expected {count} {ESD} instances to swap, found 2") as caught:
        prepare(other, real, tmp_path)
    assert caught.value.path == real[1].folder / "extracted.spice"


def edited(real, tmp_path, edit):
    text = (real[1].folder / "extracted.spice").read_text().split("\n")
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(edit(text)))
    return path


def test_garbled_capacitor_fails(kit, real, tmp_path):
    def garble(text):
        index = next(number for number, line in enumerate(text) if re.match(r"C\S* \S+ \S+ \S+", line))
        words = text[index].split()
        text[index] = " ".join(words[:3] + ["0.5x5f"])
        return text

    path = edited(real, tmp_path, garble)
    print("preparing a netlist with a garbled capacitor")
    with pytest.raises(KitError, match="has the value '0.5x5f'") as caught:
        prepare(kit, real, tmp_path, path)
    assert caught.value.path == path and caught.value.line is not None


def test_lost_device_fails(kit, real, tmp_path):
    def drop(text):
        index = next(number for number, line in enumerate(text) if line.startswith("X"))
        return text[:index] + text[index + 1:]

    path = edited(real, tmp_path, drop)
    total = sum(real[1].summary["devices"].values())
    print(f"preparing a netlist with {total - 1} of {total} devices")
    with pytest.raises(KitError, match=f"holds {total - 1} devices, the comparison {total}") as caught:
        prepare(kit, real, tmp_path, path)
    assert caught.value.path == path


# Property errors from netgen's report

def test_property_rows_count_each_value_pair():
    from padmodels.extraction import property_rows

    top = {"properties": [
        [["sky130_fd_pr__pfet_g5v0d10v5:10", [["w", "2.0"]]], ["sky130_fd_pr__pfet_g5v0d10v5:3", [["w", "4.0"]]]],
        [["sky130_fd_pr__pfet_g5v0d10v5:11", [["w", "2.0"]]], ["sky130_fd_pr__pfet_g5v0d10v5:4", [["w", "4.0"]]]],
        [["sky130_fd_pr__nfet_01v8:12", [["l", "0.15"], ["w", "1"]]],
         ["sky130_fd_pr__nfet_01v8:5", [["w", "2"], ["l", "0.18"]]]],
    ]}
    found = property_rows(top, Path("netgen.json"))
    print(dict(found))
    assert found == {("netgen property", "sky130_fd_pr__pfet_g5v0d10v5", "w=2", "w=4"): 2,
                     ("netgen property", "sky130_fd_pr__nfet_01v8", "l=0.15", "l=0.18"): 1,
                     ("netgen property", "sky130_fd_pr__nfet_01v8", "w=1", "w=2"): 1}


@pytest.mark.parametrize("pair", [
    [["sky130_fd_pr__nfet_01v8:1", [["w", "1"], ["l", "0.15"]]], ["sky130_fd_pr__nfet_01v8:2", [["w", "2"]]]],
    [["sky130_fd_pr__nfet_01v8:1", [["w", "wide"]]], ["sky130_fd_pr__nfet_01v8:2", [["w", "2"]]]],
    [["sky130_fd_pr__nfet_01v8:1", [["w", "1"]]]],
], ids=["unequal properties", "not a number", "one device"])
def test_garbled_property_entries_fail(pair):
    from padmodels.extraction import property_rows

    print(f"property entry {pair}")
    with pytest.raises(KitError, match="netgen.json"):
        property_rows({"properties": [pair]}, Path("netgen.json"))


def test_swapped_clamps_take_the_schematic_size(real):
    _, extraction = real
    widths = []
    for line in extraction.netlist.read_text().split("\n"):
        words = line.split()
        if words and words[0][0] == "X" and NFET in words and "w=5.4" in words:
            widths.append(line)
    print(f"{len(widths)} {NFET} instances at w=5.4 in the prepared netlist")
    assert extraction.summary["swap sizes"] == [[5.4, 0.6]]
    assert len(widths) == 2 and all("l=0.6" in line.split() for line in widths)
    assert "w=5.57" not in extraction.netlist.read_text()


@pytest.mark.parametrize("count", [149, 151])
def test_floating_node_count_is_held(kit, real, tmp_path, count):
    _, extraction = real
    other = copied(kit)
    other.data["extraction"]["floating"]["count"] = count
    summary = copy.deepcopy(extraction.summary)
    print(f"floating nodes listed as {count}, found {extraction.summary['floating nodes']}")
    with pytest.raises(KitError, match="touch only capacitors"):
        Extractor(other, tmp_path).prepare(PAD, extraction.folder / "extracted.spice", kit.path("netlist"),
                                          tmp_path / "out.spice", summary)
