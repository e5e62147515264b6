# sky130 GPIO smoke run

import argparse
import re
import shutil
import time
from pathlib import Path

from . import benches
from .characterise import Characteriser
from .errors import SimulationError
from .kits import load
from .spice import Point, Runner

PAD = "sky130_fd_io__top_gpiov2"

# Driver state: strong push-pull (DM=110), fast edges, driver enabled
STATE = {"DM[2]": 1, "DM[1]": 1, "DM[0]": 0, "SLOW": 0, "OE_N": 0,
         "VTRIP_SEL": 0, "IB_MODE_SEL": 0, "INP_DIS": 0, "HLD_OVR": 0}
LOAD = 5e-12
WINDOW = 10e-9
TIMES = {"elapsed": "Total elapsed time", "analysis": "Total analysis time", "transient": "Transient analysis time"}


def ngspice_times(log, where):
    """ngspice's own seconds from the rusage report at the end of a session log."""
    text = log.read_text(errors="replace") if log.is_file() else ""
    found = {}
    for key, label in TIMES.items():
        values = re.findall(rf"^{label}(?: \(seconds\))? = ([\d.eE+-]+)", text, re.M)
        if not values:
            raise SimulationError(f"{where}: the session log {log} has no '{label}' line")
        found[key] = float(values[-1])
    return found


def sky130_smoke(build, corner="tt", progress=print):
    """Delay, slew and timings of one OUT to PAD transient of the GPIO at a corner."""
    kit = load("sky130")
    pad = kit.pad(PAD)
    corner = kit.corner(corner)
    header = corner.header
    thresholds = benches.Thresholds.from_header(header)
    place = Path(build) / "smoke" / corner.name

    # Clear this corner's cache, since a cached point carries no time
    shutil.rmtree(place / "cache", ignore_errors=True)
    runner = Runner(place, jobs=1, session_points=1)

    # Prepare the netlist
    progress(f"smoke {corner.name}: preparing the netlist")
    netlist = kit.prepare(place.resolve() / "netlist" / "sky130_fd_io.prepared.spice")

    # Tie the static and mode pins and hold the pass-through ports
    held = {port: kit.level(port) for port in pad.ports if pad.roles[port] == "static"}
    held.update(STATE)
    holds = "\n".join(f"Rhold_{port} {port} 0 {kit.hold:g}" for port in pad.ports
                      if pad.roles[port] == "pass-through")
    values = dict(input="OUT", output="PAD", low="0", high="1", ties=benches.ties(pad, corner, held), probes=holds)
    deck = benches.deck(kit, pad, corner, netlist, "arc", f"{PAD} OUT to PAD smoke at {corner.name}", values)

    # Take the second input slew of the kit grid
    key = next((key for key in pad.grids if key[:2] == ("OUT", "PAD") and key[2] == "combinational"), None)
    if key is None:
        raise SimulationError(f"the kit Liberty has no OUT to PAD combinational grid for {PAD}")
    slew = pad.grids[key][0][1]
    edges = benches.Edges("rise", "fall")
    transient = benches.arc_point(f"slew={slew} load={LOAD * 1e12:g}p", ("OUT", "PAD"), pad.swing("OUT", corner),
                                  pad.swing("PAD", corner), thresholds, slew * header.time_scale(), LOAD, edges,
                                  WINDOW)
    transient.lines += "\nrusage all"
    operating = Point("op", "op\nlet pad_op = v(PAD)\nprint pad_op\nrusage all", ("pad_op",), analysis="op")
    log = place / "runs" / "worker-0" / f"{deck.name}.out"

    # Time an op-only session, then a session with the transient
    progress(f"smoke {corner.name}: op-only session")
    started = time.monotonic()
    runner.run(deck, [operating])
    load_seconds = time.monotonic() - started
    first = ngspice_times(log, f"smoke {corner.name}, op")
    progress(f"smoke {corner.name}: load and op took {load_seconds:.1f} s; transient session")
    started = time.monotonic()
    measured = runner.run(deck, [transient])[transient.name]
    session_seconds = time.monotonic() - started
    second = ngspice_times(log, f"smoke {corner.name}, transient")
    if runner.simulated != 2:
        raise SimulationError(f"smoke {corner.name}: {runner.simulated} of 2 sessions were simulated")
    Characteriser.check_settled(deck, transient, measured, pad.swing("PAD", corner), edges)

    found = {
        "corner": corner.name,
        "input_slew": slew * header.time_scale(),
        "load": LOAD,
        "stop": transient.stop,
        "cell_rise": measured["delay_up"],
        "cell_fall": measured["delay_down"],
        "rise_transition": measured["slew_up"] / thresholds.derate,
        "fall_transition": measured["slew_down"] / thresholds.derate,
        "load_seconds": load_seconds,
        "session_seconds": session_seconds,
        "point_seconds": session_seconds - load_seconds,
        "ngspice_load_seconds": first["elapsed"] - first["analysis"],
        "ngspice_op_seconds": first["analysis"],
        "ngspice_transient_seconds": second["transient"],
    }
    progress(f"smoke {corner.name}: " + ", ".join(f"{name} = {value:.4g}" for name, value in found.items()
                                                  if name != "corner"))
    return found


def main():
    parser = argparse.ArgumentParser(description=f"one OUT to PAD transient of {PAD}")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    sky130_smoke(arguments.build, arguments.corner)


if __name__ == "__main__":
    main()
