# Ring path against its own lookup and a second simulation

import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from padmodels.characterise import Characteriser
from padmodels.checks import paths
from test_disable_crosscheck import CheckFailed, crossings, read_wrdata, run_ngspice

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "designs" / "pad_ring"
LIBRARIES = sorted((ROOT / "models" / "lib" / "typ").glob("*.lib")) + [ROOT / "models/ring/lib/typ/sg13g2_IOPadIn.lib"]
CORNER = "typ"
CASE = "lumped_5pf"
# Bound of the SDF against the lookup of this file
LOOKUP_SHARE = 1e-3

# Second simulation of in_a to out16, whose full-swing input ramp gives the ring's 0.5 ns transition between the
# 10% and 90% thresholds
RAMP = 0.625e-9
RISE = 1e-9
FALL = 15e-9
STOP = 30e-9
# A maximum step of 2 ps ends the run with "timestep too small" at the stop time, so the step is 2.5 ps
STEP = 2.5e-12
LOAD = 5e-12
SETTLED = 0.01
BOUND = 0.01
APART = 0.05
PORTS = {"sg13g2_IOPadIn": "vss vdd iovss iovdd p2c pad", "sg13g2_IOPadOut16mA": "vss vdd iovss iovdd c2p pad",
         "sg13g2_IOPadTriOut4mA": "vss vdd iovss iovdd c2p c2p_en pad", "sg13g2_xor2_1": "X A B VDD VSS"}


# Liberty tables

TOKEN = re.compile(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+')


class Group:
    def __init__(self, kind, arguments):
        self.kind, self.arguments = kind, arguments
        self.attributes, self.groups = {}, []

    def find(self, kind, name=None, **attributes):
        found = [group for group in self.groups if group.kind == kind
                 and (name is None or group.arguments[:1] == [name])
                 and all(group.attributes.get(key) == value for key, value in attributes.items())]
        if len(found) != 1:
            raise CheckFailed(f"{self.kind} {self.arguments} has {len(found)} {kind} groups {name or ''} {attributes}")
        return found[0]


def read_liberty(path):
    """Top group of a Liberty file, with simple attributes as text and complex ones as argument lists."""
    text = re.sub(r"/\*.*?\*/", " ", Path(path).read_text(), flags=re.S).replace("\\\n", " ")
    tokens = [token.strip('"') if token.startswith('"') else token for token in TOKEN.findall(text)]
    position = 0

    def take():
        nonlocal position
        if position >= len(tokens):
            raise CheckFailed(f"{path} ends inside a group")
        position += 1
        return tokens[position - 1]

    def body(group):
        while (word := take()) != "}":
            mark = take()
            if mark == ":":
                value = []
                while (token := take()) != ";":
                    value.append(token)
                group.attributes[word] = " ".join(value)
                continue
            if mark != "(":
                raise CheckFailed(f"{path}: can't read {word} {mark}")
            arguments = []
            while (token := take()) != ")":
                if token != ",":
                    arguments.append(token)
            if tokens[position] == "{":
                take()
                child = Group(word, arguments)
                body(child)
                group.groups.append(child)
            else:
                if tokens[position] == ";":
                    take()
                group.attributes[word] = arguments
        return group

    kind, mark = take(), take()
    top = Group(kind, [])
    while (token := take()) != ")":
        top.arguments.append(token)
    if mark != "(" or take() != "{":
        raise CheckFailed(f"{path} does not open with a library group")
    return body(top)


def numbers(text):
    return [float(value) for value in text.replace(",", " ").split()]


def pad_table(path, cell, related, timing_type, kind):
    """(index_1 in ns, index_2 in pF, rows) of one table of the pad pin, and the pad pin group."""
    library = read_liberty(path)
    if library.attributes.get("time_unit") != "1ns" or library.attributes.get("capacitive_load_unit") != ["1", "pf"]:
        raise CheckFailed(f"{path} is not in ns and pF")
    pin = library.find("cell", cell).find("pin", "pad")
    table = pin.find("timing", related_pin=related, timing_type=timing_type).find(kind)
    template = library.find("lu_table_template", table.arguments[0])
    if (template.attributes.get("variable_1"), template.attributes.get("variable_2")) != \
            ("input_net_transition", "total_output_net_capacitance"):
        raise CheckFailed(f"template {template.arguments[0]} of {path} has other variables")
    axes = [numbers((table.attributes.get(axis) or template.attributes[axis])[0]) for axis in ("index_1", "index_2")]
    rows = [numbers(row) for row in table.attributes["values"]]
    if len(rows) != len(axes[0]) or any(len(row) != len(axes[1]) for row in rows):
        raise CheckFailed(f"{kind} of {cell} in {path} is not {len(axes[0])} by {len(axes[1])}")
    return axes[0], axes[1], rows, pin


def interval(axis, value):
    """Index of the interval that holds a value, the end interval beyond either end."""
    if len(axis) < 2:
        raise CheckFailed(f"axis {axis} has no interval")
    return max([0] + [index for index in range(len(axis) - 1) if axis[index] <= value])


def lookup(first, second, rows, x, y):
    i, j = interval(first, x), interval(second, y)
    share_x = (x - first[i]) / (first[i + 1] - first[i])
    share_y = (y - second[j]) / (second[j + 1] - second[j])
    near = rows[i][j] + share_y * (rows[i][j + 1] - rows[i][j])
    far = rows[i + 1][j] + share_y * (rows[i + 1][j + 1] - rows[i + 1][j])
    return near + share_x * (far - near)


def test_lookup_off_grid():
    # Each corner differs, so a swapped axis or a wrong interval shows
    first, second = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
    rows = [[1.0, 2.0, 7.0], [3.0, 5.0, 11.0], [4.0, 9.0, 20.0]]
    assert lookup(first, second, rows, 1.5, 15.0) == pytest.approx(2.75)
    assert lookup(first, second, rows, 3.0, 35.0) == pytest.approx(11.25)
    assert lookup(first, second, rows, 3.0, 26.0) == pytest.approx(8.7)
    assert lookup(first, second, rows, 1.25, 44.0) == pytest.approx(6.95)
    assert lookup(first, second, rows, 4.0, 50.0) == 20.0 and lookup(first, second, rows, 1.0, 10.0) == 1.0
    assert lookup(first, second, rows, 2.0, 20.0) == 5.0


def test_liberty_reader_on_committed_table():
    first, second, rows, pin = pad_table(ROOT / "models/lib/typ/sg13g2_IOPadOut16mA.lib", "sg13g2_IOPadOut16mA",
                                         "c2p", "combinational", "cell_rise")
    assert first == [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5] and second == [1, 3, 7, 9, 12, 15]
    assert rows[0][0] == 1.32431 and rows[-1][-1] == 4.13877 and rows[1][2] == 2.10134
    assert pin.attributes["direction"] == "output" and "capacitance" not in pin.attributes


# SDF against the own lookup

def sta_slews(settings, folder):
    """{pin: slew} at the driven pins of the two paths from OpenSTA's own report with input pins."""
    script = folder / "slews.tcl"
    script.write_text("\n".join([
        f"source {{{settings}}}",
        "foreach library $pad_libraries { read_liberty $library }",
        "foreach library $cell_libraries { read_liberty $library }",
        "read_verilog $netlist", "link_design $design", "foreach file $spef_files { read_spef $file }",
        "set_input_transition $input_transition [all_inputs]",
        "report_checks -unconstrained -from [get_ports in_a] -rise_to [get_ports out16] -fields {slew cap input_pin} "
        "-digits 6",
        "report_checks -unconstrained -fall_from [get_ports in_en] -to [get_ports tri4] -fields {slew cap input_pin} "
        "-digits 6",
        'puts "@@done"', ""]))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder, capture_output=True,
                          text=True, timeout=300, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "@@done" not in text or re.search(r"^\s*(Warning|Error)\b", text, re.M):
        raise CheckFailed(f"sta failed on the slew report:\n{text[-2000:]}")
    found = {}
    for pin, cell, edge in (("pad_out16/c2p", "sg13g2_IOPadOut16mA", "^"),
                            ("pad_tri4/c2p_en", "sg13g2_IOPadTriOut4mA", "v")):
        lines = [line for line in text.split("\n") if line.rstrip().endswith(f"{edge} {pin} ({cell})")]
        if len(lines) != 1:
            raise CheckFailed(f"the slew report has {len(lines)} lines of {pin}")
        found[pin] = float(lines[0].split()[-6])
    return found


def sdf_iopath(text, instance, source, sink):
    """[(min, typ, max)] of one IOPATH of an instance, None for an empty value."""
    cells = [cell for cell in text.split("(CELL")[1:] if re.search(rf"\(INSTANCE {re.escape(instance)}\)", cell)]
    if len(cells) != 1:
        raise CheckFailed(f"the SDF has {len(cells)} cells of {instance}")
    match = re.search(rf"\(IOPATH {source} {sink}((?:\s*\([^()]*\))+)\)", cells[0])
    if not match:
        raise CheckFailed(f"the SDF gives {instance} no IOPATH {source} {sink}")
    return [tuple(float(value) if value else None for value in triple.split(":")) if triple else None
            for triple in re.findall(r"\(([^()]*)\)", match[1])]


@pytest.fixture(scope="module")
def timed(kit, tmp_path_factory):
    if shutil.which("sta") is None or shutil.which("yosys") is None:
        pytest.fail("yosys or sta (OpenSTA) is not on PATH")
    folder = tmp_path_factory.mktemp("sdf")
    ring = paths.RingPaths(kit, kit.corner(CORNER), folder, None, LIBRARIES, kit.path_of("cells", "liberty", CORNER),
                           None, kit.path("netlist"), design_folder=DESIGN, progress=print)
    ring.map()
    case = next(case for case in ring.cases if case.name == CASE)
    _, annotation, sdf = ring.time(case)
    print(f"timed {CASE} at {CORNER}: {annotation[1]} of {annotation[0]} arcs annotated in {sdf}")
    slews = sta_slews(folder / CASE / "sta" / "sta_paths.settings.tcl", folder)
    return case, sdf.read_text(), slews


def test_sdf_c2p_rise_matches_lookup(timed):
    case, sdf, slews = timed
    first, second, rows, pin = pad_table(ROOT / "models/lib/typ/sg13g2_IOPadOut16mA.lib", "sg13g2_IOPadOut16mA",
                                         "c2p", "combinational", "cell_rise")
    load = case.end + float(pin.attributes.get("rise_capacitance", pin.attributes.get("capacitance", "0")))
    own = lookup(first, second, rows, slews["pad_out16/c2p"], load)

    # Take the max value, because report_checks gives the slew of the max path
    written = sdf_iopath(sdf, "pad_out16", "c2p", "pad")[0][2]
    print(f"pad_out16 c2p rise at {slews['pad_out16/c2p']} ns and {load} pF: SDF {written} ns, lookup {own:.6f} ns")
    assert abs(written - own) <= LOOKUP_SHARE * own


def test_sdf_disable_matches_lookup(timed):
    case, sdf, slews = timed
    first, second, rows, pin = pad_table(ROOT / "models/lib/typ/sg13g2_IOPadTriOut4mA.lib", "sg13g2_IOPadTriOut4mA",
                                         "c2p_en", "three_state_disable", "cell_rise")
    load = case.end + float(pin.attributes["rise_capacitance"])
    own = lookup(first, second, rows, slews["pad_tri4/c2p_en"], load)

    # Read 0Z, the third of the six values 01 10 0Z Z1 1Z Z0
    values = sdf_iopath(sdf, "pad_tri4", "c2p_en", "pad")
    assert len(values) == 6 and values[:2] == [None, None]
    written = values[2][2]
    print(f"pad_tri4 c2p_en 0Z at {slews['pad_tri4/c2p_en']} ns and {load} pF: SDF {written} ns, lookup {own:.6f} ns")
    assert abs(written - own) <= LOOKUP_SHARE * own


# Second simulation of in_a to out16

def check_ports(netlist, cells):
    texts = [Path(path).read_text() for path in (netlist, cells)]
    for cell, ports in PORTS.items():
        found = [line for text in texts for line in re.findall(rf"^\.subckt {cell} (.*)$", text, re.M | re.I)]
        if [line.split() for line in found] != [ports.split()]:
            raise CheckFailed(f"{cell} is defined with ports {found}, not once with {ports}")


def path_deck(kit, corner, netlist, cells):
    supplies = {name: corner.header.voltage_map[name] for name in ("vss", "vdd", "iovss", "iovdd")}
    low, high = supplies["iovss"], supplies["iovdd"]
    ramp = (f"pwl(0 {low:g} {RISE:g} {low:g} {RISE + RAMP:.6g} {high:g} {FALL:g} {high:g} {FALL + RAMP:.6g} "
            f"{low:g})")
    lines = [f"* in_a to out16 through a lumped {LOAD * 1e12:g} pF net at {corner.name}, second simulation",
             kit.header(corner, kit.data["kit"]["options"]).strip(),
             # Raise gmin, because the operating point fails at the default once a standard cell loads p2c
             ".option gmin=1e-11",
             f".include {netlist}", f".include {cells}", ""]
    lines += [f"v{name} {name} 0 {volts:g}" for name, volts in supplies.items()]
    lines += [f"vin in_a 0 {ramp}",
              "xpad_in_a vss vdd iovss iovdd p2c in_a sg13g2_IOPadIn",
              "xpad_out16 vss vdd iovss iovdd p2c out16 sg13g2_IOPadOut16mA",
              f"cout16 out16 0 {LOAD:g}",
              "* p2c also drives the disabled tri-state pad and the xor, whose other input is held low",
              "xpad_tri4 vss vdd iovss iovdd p2c vss tri4 sg13g2_IOPadTriOut4mA",
              f"ctri4 tri4 0 {LOAD:g}",
              "xxor xor_out p2c vss vdd vss sg13g2_xor2_1",
              "xpad_outx vss vdd iovss iovdd xor_out outx sg13g2_IOPadOut16mA",
              f"coutx outx 0 {LOAD:g}",
              "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:g} {STOP:g} 0 {STEP:g}", "wrdata path.data v(in_a) v(out16)", "quit", ".endc", ".end", ""]
    return "\n".join(lines), supplies


def level_at(times, values, moment):
    index = min(range(len(times)), key=lambda number: abs(times[number] - moment))
    return values[index]


def second_simulation(kit, folder):
    corner = kit.corner(CORNER)
    header = corner.header
    if any(header.thresholds[f"{kind}_threshold_pct_{edge}"] != 50 for kind in ("input", "output")
           for edge in ("rise", "fall")):
        raise CheckFailed(f"the {CORNER} thresholds are not 50%, so the crossings here would not match the run's")
    transition = tomllib.loads((DESIGN / "paths.toml").read_text())["input_transition"] * 1e-9
    share = header.thresholds["slew_upper_threshold_pct_rise"] - header.thresholds["slew_lower_threshold_pct_rise"]
    if abs(transition * header.slew_derate * 100 / share - RAMP) > 1e-15:
        raise CheckFailed(f"the ring's input ramp is not {RAMP * 1e9} ns at {CORNER}")

    # Prepare the netlist in the test's own folder, because padmodels paths rewrites build/netlist meanwhile
    netlist = Characteriser(kit, None, folder / "build", kit.data["kit"]["options"]).netlist()
    cells = kit.path_of("cells", "netlist")
    check_ports(netlist, cells)
    deck, supplies = path_deck(kit, corner, netlist, cells)
    _, seconds = run_ngspice(kit, folder, "path", deck)
    times, pad, out16 = read_wrdata(folder / "path.data", ["v(in_a)", "v(out16)"], STOP)

    # Check that the end pin sits at its rails before each edge and at the end
    low, high = supplies["iovss"], supplies["iovdd"]
    for moment, rail in ((RISE, low), (FALL, high), (STOP, low)):
        level = level_at(times, out16, moment)
        if abs(level - rail) > SETTLED * (high - low):
            raise CheckFailed(f"out16 reads {level:.4g} V at {moment * 1e9:g} ns, not {rail:g} V")

    # Measure from the port's to the end pin's 50% crossing after each edge
    middle = (low + high) / 2
    delays = {edge: crossings(times, out16, middle, start)[0] - crossings(times, pad, middle, start)[0]
              for edge, start in (("rise", RISE), ("fall", FALL))}
    print(f"second simulation: rise {delays['rise'] * 1e9:.4f} ns, fall {delays['fall'] * 1e9:.4f} ns, "
          f"{len(times)} points, {seconds:.1f} s")
    return delays


@pytest.fixture(scope="module")
def both(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("path_crosscheck")
    log_path = folder / "paths.log"
    command = [sys.executable, "-m", "padmodels", "paths", "--corner", CORNER, "--build", str(folder / "paths"),
               "--lib", str(ROOT / "models/lib/{corner}"), "--lib", str(ROOT / "models/ring/lib/{corner}"), "-j", "4"]
    print(f"running {' '.join(command[1:])} beside the second simulation")

    # Run the command and the second simulation side by side
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, text=True,
                                   stdin=subprocess.DEVNULL)
        try:
            own = second_simulation(kit, folder / "second")
            code = process.wait(timeout=1800)
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    text = log_path.read_text()
    print(f"padmodels paths exited with {code} after {time.monotonic() - start:.1f} s")
    if code != 0:
        pytest.fail(f"padmodels paths exited with {code}:\n{text[-3000:]}")

    # Read the run's ngspice delay of the path on each edge
    run = {}
    for edge in ("rise", "fall"):
        found = re.findall(rf"^paths: in_a_to_out16 {CASE} {edge} at {CORNER}: STA (\S+) ns, ngspice (\S+) ns", text,
                           re.M)
        if len(found) != 1:
            pytest.fail(f"padmodels paths printed {len(found)} lines of in_a_to_out16 {CASE} {edge}")
        run[edge] = float(found[0][1]) * 1e-9
        print(f"padmodels paths {edge}: STA {found[0][0]} ns, ngspice {found[0][1]} ns")
    return own, run


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_run_matches_second_simulation(both, edge):
    own, run = both
    difference = run[edge] - own[edge]
    print(f"{edge}: run {run[edge] * 1e9:.4f} ns, second simulation {own[edge] * 1e9:.4f} ns, "
          f"{100 * difference / own[edge]:+.3f}%")
    assert abs(difference) <= BOUND * own[edge]


def test_second_simulation_separates_edges(both):
    own, _ = both
    apart = abs(own["rise"] - own["fall"]) / min(own.values())
    print(f"rise and fall lie {apart:.1%} apart")
    assert apart > APART
