# Design rules in OpenSTA

import os
import re
import shutil
import subprocess

import pytest

from padmodels import liberty
from padmodels.characterise import Result
from padmodels.tables import ArcTables

from conftest import CASES

FOLDER = CASES / "liberty_limits"
PAD = "sg13g2_IOPadInOut30mA"
PAD_CAPACITANCE = 0.2
# Share of a limit that a case inside it takes, and that a case past it takes
INSIDE, PAST = 0.99, 1.01
ROW = re.compile(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \(VIOLATED\)$")


def small_tables(slews, loads):
    """Delays and transitions well inside every grid, so that only the set loads and slews can break a limit."""
    return {name: [[round(0.05 + 0.01 * row + 0.002 * column, 6) for column in range(len(loads))]
                   for row in range(len(slews))] for name in liberty.TABLES}


def sample_style(kit, pad_name, corner_name):
    """A result shaped like a committed sample: the corner's grids, its refined index and the recipe comment."""
    corner, pad = kit.corner(corner_name), kit.pad(pad_name)
    index = kit.refined_index()
    arcs = []
    for (related, pin, kind), grid in kit.grids(pad_name, corner_name).items():
        entry = index.get(pad_name, corner_name, related, pin, kind, grid)
        slews, loads = (entry.index_1, entry.index_2) if entry else grid
        sense = "negative_unate" if kind == "three_state_disable" else "positive_unate"
        arcs.append(ArcTables(related, pin, kind, sense, list(slews), list(loads), small_tables(slews, loads),
                              added_1=list(entry.added_1) if entry else [],
                              added_2=list(entry.added_2) if entry else [],
                              refined=entry.run if entry else None))
    ports = set(pad.ports)
    function = {"pad": "c2p", **({"p2c": "pad"} if "p2c" in ports else {})}
    three_state = {"pad": "!c2p_en"} if "c2p_en" in ports else {}
    directions = {"pad": "inout"} if "p2c" in ports else {}
    capacitance = {port: {"rise_capacitance": 0.01, "fall_capacitance": 0.01, "capacitance": 0.01}
                   for port in ("c2p", "c2p_en") if port in ports}
    capacitance["pad"] = {"capacitance": PAD_CAPACITANCE}
    return Result(pad, corner, arcs, capacitance, function, 5e-9, 1, 1.0, three_state=three_state,
                  directions=directions)


def sta(script, **values):
    """OpenSTA's output lines of one script, with its warnings and errors failing the test."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    environment = {**os.environ, **{key.upper(): str(value) for key, value in values.items()}}
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FOLDER / script)], env=environment,
                          capture_output=True, text=True, timeout=120)
    lines = (done.stdout + done.stderr).splitlines()
    complaints = [line for line in lines if re.match(r"\s*(Warning|Error)\b", line)]
    assert done.returncode == 0, "\n".join(lines)
    assert not complaints, "\n".join(complaints)
    return lines


def violations(lines):
    """{(check, pin): (limit, value)} of every row that OpenSTA marks as violated."""
    found, check = {}, None
    for line in lines:
        if line in ("max slew", "max capacitance"):
            check = line
        match = ROW.match(line)
        if match:
            found[(check, match[1])] = (float(match[2]), float(match[3]))
    return found


@pytest.fixture
def written(kit, tmp_path):
    result = sample_style(kit, PAD, "typ")
    path = liberty.write(result, tmp_path / "typ" / f"{PAD}.lib", "test run")
    loads = {arc.pin: max(arc.index_2) for arc in result.arcs}
    slews = {arc.related: max(arc.index_1) for arc in result.arcs}
    return path, loads, slews


def settings(loads, slews, share=INSIDE, past=None):
    """Loads and slews at a share of each limit, with one of them just past its limit."""
    values = {"pad_load": loads["pad"] * share - PAD_CAPACITANCE, "p2c_load": loads["p2c"] * share,
              "data_slew": slews["c2p"] * share, "enable_slew": slews["c2p_en"] * share,
              "pad_slew": slews["pad"] * share}
    if past == "pad_load":
        values[past] = loads["pad"] * PAST - PAD_CAPACITANCE
    elif past == "p2c_load":
        values[past] = loads["p2c"] * PAST
    elif past:
        values[past] = slews[{"data_slew": "c2p", "enable_slew": "c2p_en", "pad_slew": "pad"}[past]] * PAST
    return values


def test_loads_and_slews_inside_the_grid_break_no_limit(written):
    path, loads, slews = written
    print(f"sta: {path.name} with every load and slew at {INSIDE} of its limit")
    lines = sta("limits.tcl", liberty=path, netlist=FOLDER / "inout.v", **settings(loads, slews))
    assert "liberty_limits: checked" in lines
    assert violations(lines) == {}
    assert not any("VIOLATED" in line for line in lines)


@pytest.mark.parametrize("past, check, pin", [
    ("pad_load", "max capacitance", "u_pad/pad"),
    ("p2c_load", "max capacitance", "u_pad/p2c"),
    ("data_slew", "max slew", "u_pad/c2p"),
    ("enable_slew", "max slew", "u_pad/c2p_en"),
    ("pad_slew", "max slew", "u_pad/pad"),
])
def test_a_load_or_slew_just_past_the_grid_is_reported(written, past, check, pin):
    path, loads, slews = written
    values = settings(loads, slews, past=past)
    print(f"sta: {past} at {PAST} of its limit, {values[past]:.4g}")
    lines = sta("limits.tcl", liberty=path, netlist=FOLDER / "inout.v", **values)
    found = violations(lines)
    for line in lines:
        if "VIOLATED" in line:
            print(f"  {line}")
    assert list(found) == [(check, pin)]
    limit, value = found[(check, pin)]
    expected = loads[pin.split("/")[1]] if check == "max capacitance" else slews[pin.split("/")[1]]
    assert limit == pytest.approx(expected, abs=1e-4)
    assert value == pytest.approx(expected * PAST, abs=1e-4)


@pytest.mark.parametrize("corner_name", ["typ", "slow", "fast"])
@pytest.mark.parametrize("pad_name", ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadTriOut4mA",
                                      "sg13g2_IOPadInOut30mA"])
def test_sample_style_library_reads_clean(kit, tmp_path, pad_name, corner_name):
    result = sample_style(kit, pad_name, corner_name)
    comments = liberty.recipe_comments(kit.data["recipe"], corner_name)
    path = liberty.write(result, tmp_path / corner_name / f"{pad_name}.lib", "test run", comments)
    print(f"sta: reading {pad_name} at {corner_name}, {len(result.arcs)} arcs")
    lines = sta("read.tcl", liberty=path)
    assert lines == [f"liberty_limits: read {path}"]


def test_the_clean_read_catches_a_warning(written, tmp_path):
    path, _, _ = written
    text = path.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace('index_1 ("0.02, 0.1,', 'index_1 ("0.1, 0.02,', 1))
    print(f"sta: reading {garbled.name}, whose first index does not rise")
    with pytest.raises(AssertionError, match="Warning"):
        sta("read.tcl", liberty=garbled)
