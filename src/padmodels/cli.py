# padmodels command

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kits, liberty
from .characterise import Characteriser, refuse_unbuilt
from .errors import PadModelsError
from .options import workers
from .output import writable
from .spice import Runner, Stopped, stop_on_signals

DEFAULT_PAD = "sg13g2_IOPadOut4mA"
DEFAULT_CORNER = "typ"


def run_name():
    return os.environ.get("PADMODELS_RUN") or time.strftime("run %Y-%m-%d")


def prepare(arguments, kit, pads, corners, lib=None, folders=(), index=None, refining=False, kit_grid=False,
            **options):
    """Build folder, runner, characteriser, pads and corners of a command, with every pad checked, the refined
    index checked whole, every output folder found writable and the netlist prepared.

    lib is the Liberty folder, checked for every corner asked for; folders are further folders that the command
    writes in. index is checked against the kit data; a characterisation needs an entry of every pad and corner
    unless kit_grid asks for the kit's grid, while a refinement passes over the entries that it replaces."""
    build = Path(arguments.build)
    corners = [kit.corner(name) for name in arguments.corner or corners]
    pads = [kit.pad(name) for name in arguments.pad or pads]
    for pad in pads:
        refuse_unbuilt(pad)

    # Check the refined index whole before any netlist is prepared or point simulated
    if index is not None:
        replaced = {(pad.name, corner.name) for pad in pads for corner in corners} if refining else set()
        index.check_kit(kit, skip=replaced)
        if not refining:
            index.require([pad.name for pad in pads], [corner.name for corner in corners], kit_grid)

    # Check the output folders before any simulation
    outputs = [build, build / "netlist", build / "cache", build / "runs", *folders]
    if lib is not None:
        outputs += [Path(lib) / corner.name for corner in corners]
    for folder in outputs:
        writable(folder)

    runner = Runner(build, arguments.jobs, kit.data["kit"]["session_points"])
    characteriser = Characteriser(kit, runner, build, kit.data["kit"].get("options", ""), index=index,
                                  refining=refining, kit_grid=kit_grid, **options)
    characteriser.netlist()
    return build, runner, characteriser, pads, corners


def every_job(runner, pads, corners, one, after_stop):
    """(results, None) of one((pad, corner)) for every pad and corner at once, or (None, exit code) after a stop.

    The runner bounds the ngspice processes. after_stop is printed with {simulated} and {cached} filled in."""
    jobs = [(pad, corner) for corner in corners for pad in pads]
    try:
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool, stop_on_signals(runner):
            return list(pool.map(one, jobs)), None
    except (KeyboardInterrupt, Stopped) as stop:
        reason = str(stop) if isinstance(stop, Stopped) else "stopped by SIGINT"
        print(f"padmodels: {reason}. " + after_stop.format(simulated=runner.simulated, cached=runner.cached),
              file=sys.stderr, flush=True)
        return None, 143 if isinstance(stop, Stopped) else 130


def command_run(arguments):
    kit = kits.load(arguments.kit)
    lib = Path(arguments.lib) if arguments.lib else Path(arguments.build) / "lib"
    build, runner, characteriser, pads, corners = prepare(arguments, kit, [DEFAULT_PAD], [DEFAULT_CORNER], lib=lib,
                                                          index=kit.refined_index(arguments.index),
                                                          kit_grid=arguments.kit_grid)
    comments = {corner.name: liberty.recipe_comments(kit.data.get("recipe", {}), corner.name) for corner in corners}

    def one(job):
        pad, corner = job
        print(f"characterising {pad.name} at {corner.name}", flush=True)
        result = characteriser.characterise(pad, corner, progress=lambda line: print(line, flush=True))
        for note in result.notes:
            print(f"  {pad.name} at {corner.name}: {note}", flush=True)
        for arc in result.arcs:
            print(f"  {pad.name} at {corner.name}: arc {arc.related} to {arc.pin} {arc.kind} {arc.sense}", flush=True)
        path = liberty.write(result, lib / corner.name / f"{pad.name}.lib", run_name(),
                             comments[corner.name])
        print(f"  {pad.name} at {corner.name}: {result.points} points in {result.seconds:.1f} s, "
              f"settle windows {min(result.windows.values()) * 1e9:.3g} to {result.window * 1e9:.3g} ns, "
              f"wrote {path}", flush=True)
        return path

    written, code = every_job(runner, pads, corners, one,
                              "ngspice points simulated and stored {simulated}, taken from the cache {cached}. "
                              "Run the same command again to simulate only the missing points.")
    if code:
        return code
    print(f"ngspice points simulated {runner.simulated}, taken from the cache {runner.cached}")
    for path in written:
        print(f"Liberty: {path}")
    return 0


def command_refine(arguments):
    from . import refine
    kit = kits.load(arguments.kit)
    name = kit.data["kit"].get("index")
    if not arguments.index and not name:
        raise refine.RefineError(f"kit {kit.name} names no refined index file; give one with --index")
    path = Path(arguments.index) if arguments.index else refine.data_path(name)
    index = refine.Index.read(path) if path.exists() else refine.Index(path=path)
    _, runner, characteriser, pads, corners = prepare(arguments, kit, kit.data["pads"]["proof"], kit.corners,
                                                      folders=[path.parent, Path(arguments.report).parent],
                                                      index=index, refining=True)
    run = run_name()

    def one(job):
        pad, corner = job
        print(f"refining {pad.name} at {corner.name}", flush=True)
        result = characteriser.characterise(pad, corner, progress=lambda line: print(line, flush=True))
        found = []
        for arc in result.arcs:
            entry = refine.entry_of(pad.name, corner.name, arc, arc.refinement, arc.cost["points"],
                                    arc.cost["seconds"], run)
            print(f"  {pad.name} at {corner.name}: {entry.label()}: {entry.probes} probes, {entry.rounds} rounds, "
                  f"added index_1 {entry.added_1} and index_2 {entry.added_2}, worst miss "
                  f"{entry.worst_before['ratio']:.3f} of the bound before and {entry.worst_after['ratio']:.3f} after, "
                  f"{entry.points} points in {entry.core_seconds:.1f} core-seconds", flush=True)
            found.append(entry)
        return found

    done, code = every_job(runner, pads, corners, one,
                           "The refined index was not written. Run the same command again, and the points already "
                           "simulated come from the cache.")
    if code:
        return code

    # Replace every entry of the pads and corners refined, so that no arc of an earlier run lingers, then write
    # the index, the report and the rows that the pending list must hold
    refined = {(pad.name, corner.name) for pad in pads for corner in corners}
    index.entries = {key: entry for key, entry in index.entries.items() if key[:2] not in refined}
    for entry in (entry for found in done for entry in found):
        index.entries[entry.key] = entry
    index.run = run
    index.write(path, run)
    roles = {port: facts["role"] for port, facts in kit.data["roles"].items()}
    report = refine.write_report(index, arguments.report, roles, kit.data["pads"]["proof"])
    print(f"ngspice points simulated {runner.simulated}, taken from the cache {runner.cached}")
    print(f"refined index: {path}")
    print(f"report: {report}")
    missed = [(entry, record) for entry in index.entries.values() for record in entry.left_out]
    if missed:
        print(f"{len(missed)} tables still miss after the last round and are left out of the written library. "
              "signoff/pending must hold these rows:")
        for entry, record in missed:
            print(refine.pending_row(entry, record))
    return 0


def command_compare(arguments):
    from .checks import compare
    kit = kits.load(arguments.kit)
    corners = arguments.corner or [os.environ.get("SIGNOFF_CORNER") or DEFAULT_CORNER]
    entries = []
    for corner in corners:
        found = compare.compare_corner(kit, corner, arguments.lib.format(corner=corner))
        print(f"kit comparison at {corner}: {len(found)} entries of {arguments.lib.format(corner=corner)} "
              f"against {kit.library(corner)[0].name}", flush=True)
        for line in compare.figure_lines(compare.medians(found)):
            print(line)

        # Print the per-table medians, which are not gated
        for line in compare.table_lines(compare.table_medians(found)):
            print(line)
        entries += found
    if arguments.report:
        command = "padmodels compare " + " ".join(f"--corner {corner}" for corner in corners)
        for path in compare.write_report(entries, arguments.report, run_name(), command):
            print(f"report: {path}")
    return 0


def command_convergence(arguments):
    from .studies import convergence
    results = convergence.measure(arguments.build, arguments.jobs, progress=lambda line: print(line, flush=True),
                                  pads=arguments.pad, corners=arguments.corner)
    if arguments.pad or arguments.corner:
        convergence.add_section(results, arguments.report, run_name())
    else:
        convergence.write_report(results, arguments.report, run_name())
    print(f"report: {arguments.report}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="padmodels", description="Characterise IO pads with ngspice.")
    commands = top.add_subparsers(dest="command")
    run = commands.add_parser("run", help="characterise pads and write Liberty")
    run.add_argument("--kit", default="sg13g2")
    run.add_argument("--pad", action="append", help=f"pad name (default {DEFAULT_PAD}); repeat for more")
    run.add_argument("--corner", action="append", help=f"corner name (default {DEFAULT_CORNER}); repeat for more")
    run.add_argument("--build", default="build")
    run.add_argument("-j", "--jobs", type=workers, default=None, help="ngspice workers (default: one per core)")
    run.add_argument("--lib", metavar="DIR", help="Liberty folder; each library goes to DIR/CORNER/PAD.lib "
                                                  "(default BUILD/lib)")
    run.add_argument("--index", help="refined index file (default: the one that the kit data file names)")
    run.add_argument("--kit-grid", action="store_true",
                     help="run a pad and corner that the refined index holds no entry of on the kit's grid, unprobed, "
                          "and say so in the Liberty header (default: refuse it before simulating)")
    run.set_defaults(handler=command_run)
    refining = commands.add_parser("refine", help="refine the index grids where interpolation misses probes")
    refining.add_argument("--kit", default="sg13g2")
    refining.add_argument("--pad", action="append", help="pad name (default: the kit's proof pads); repeat for more")
    refining.add_argument("--corner", action="append", help="corner name (default: every corner); repeat for more")
    refining.add_argument("--build", default="build")
    refining.add_argument("-j", "--jobs", type=workers, default=None, help="ngspice workers (default: one per core)")
    refining.add_argument("--index", help="refined index file to update (default: the one that the kit data file "
                                          "names)")
    refining.add_argument("--report", default="reports/grid_refinement.md")
    refining.set_defaults(handler=command_refine)
    compare = commands.add_parser("compare", help="compare written tables with the kit's shipped tables")
    compare.add_argument("--kit", default="sg13g2")
    compare.add_argument("--corner", action="append",
                         help="corner name (default $SIGNOFF_CORNER, else typ); repeat for more")
    compare.add_argument("--lib", default="build/lib/{corner}/*.lib", help="written libraries, {corner} filled in")
    compare.add_argument("--report", help="folder for the median table, the entries and the histograms")
    compare.set_defaults(handler=command_compare)
    commands.add_parser("findings", help="write the kit's own inconsistencies (padmodels findings -h)")
    commands.add_parser("direct", help="fresh transistor runs of what signoff leaves out (padmodels direct -h)")
    commands.add_parser("discover", help="discover the sky130 GPIO's arcs (padmodels discover -h)")
    commands.add_parser("paths", help="map the pad ring and time its paths against ngspice (padmodels paths -h)")
    commands.add_parser("stoptime", help="time one window for the grid against a stop time per point "
                                         "(padmodels stoptime -h)")
    measure = commands.add_parser("convergence", help="measure the sg13g2 convergence recipes")
    measure.add_argument("--build", default="build")
    measure.add_argument("--report", default="reports/convergence.md")
    measure.add_argument("-j", "--jobs", type=workers, default=None, help="ngspice workers (default: one per core)")
    measure.add_argument("--pad", action="append", help="proof pad (default every one); repeat for more")
    measure.add_argument("--corner", action="append", help="corner (default typ, slow and fast); repeat for more")
    measure.set_defaults(handler=command_convergence)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["findings"]:
        from .checks import findings
        return findings.main(argv[1:])
    if argv[:1] == ["direct"]:
        from .checks import direct
        return direct.main(argv[1:])
    if argv[:1] == ["discover"]:
        from . import gpio_report
        return gpio_report.main(argv[1:])
    if argv[:1] == ["paths"]:
        from .checks import paths
        return paths.main(argv[1:])
    if argv[:1] == ["stoptime"]:
        from .studies import stoptime
        try:
            return stoptime.main(argv[1:])
        except PadModelsError as error:
            print(f"padmodels: {error}", file=sys.stderr)
            return 1
    arguments = parser().parse_args(argv)
    if not getattr(arguments, "handler", None):
        arguments = parser().parse_args(["run", *argv])
    try:
        return arguments.handler(arguments)
    except PadModelsError as error:
        print(f"padmodels: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
