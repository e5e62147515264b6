# periphery-padmodels

periphery-padmodels characterises the IO pads of sg13g2_io and sky130_fd_io with ngspice and writes,
for each pad, one Liberty file per corner that OpenSTA and Yosys read. Every arc, sense, table entry and
capacitance comes from the project's own ngspice runs on the kit's transistor netlist. The shipped
Liberty files are read only for their header facts (units, thresholds, `slew_derate_from_library`,
`nom_*`, operating conditions, `voltage_map`, supply names) and for the index grid of each arc.

## Set-up and use

You need the commands of this machine's kind on PATH (ngspice, `signoff`) and `PDK_ROOT` set to the
folder of the process kits. Two commands do all the set-up:

| Command | What it does |
|---|---|
| `bash scripts/main.sh` | makes `.venv`, then characterises sg13g2_IOPadOut4mA at typ into `build/` and prints where the Liberty file went |
| `bash scripts/check.sh` | makes `.venv`, checks `signoff/pending`, runs the tests, characterises the CI sample, runs `signoff run signoff/sg13g2_io.toml`, writes the kit comparison report and prints `signoff/pending` |

`.venv` holds the package with pytest and matplotlib, which draws the kit comparison's histograms. After
set-up you can call the command directly:

```
.venv/bin/padmodels run --pad sg13g2_IOPadOut16mA --corner slow --corner fast -j 8
```

Each pad and corner is written to `build/lib/CORNER/PAD.lib`. A pad with an enable pin or a receive output
is refused, with the names of the arcs that it lacks, until its three-state and receive arcs are built,
because a library without them would be a wrong model. The corners are typ, slow and fast, which
take their supplies and temperature from the kit's `typ_1p2V_3p3V_25C`, `slow_1p08V_3p0V_125C` and
`fast_1p32V_3p6V_m40C` libraries.

## Sign-off

The project needs the machine's `signoff` command. It re-simulates the written libraries with ngspice and
judges them. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which CI prints. The locked limits files under
`signoff/` are copies of the project's lock and must not be edited.

`signoff`'s `reference` check compares tables only with the kits' standard-cell libraries. It therefore
reports that the kit ships none of the pads, and the project's own kit comparison stands in for it as the
`kit_comparison` bench of `signoff/sg13g2_io.toml`.

### The pending list

Every row of `signoff/pending` gives a key and a reason, and the reason starts with its kind.

| Kind | Meaning |
|---|---|
| `tool:` | `signoff` cannot serve the item. The reason names the project's spec row that stands in, as `stand-in: ROW`. |
| `unmet:` | a built part misses a figure, and the reason gives the measured error |
| `not built:` | a part of the specification does not exist yet |

`python -m padmodels.pending` checks the list twice in `scripts/check.sh`, once before the characterisation
and once against `build/signoff/sg13g2_io/report.json`. It fails when a row does not parse or repeats a key,
when an `unmet:` row concerns an accuracy gate, when a `not built:` row concerns a gate whose bench exists
or whose guarded part is not itself listed as not built, and when a `tool:` row's stand-in is missing from
the report or did not pass. The accuracy gates are the kit comparison, the direct runs (which guard the
three-state and receive arcs) and the timed paths (which guard the pad-ring design).

## Kit comparison

`padmodels compare --corner typ` compares every written table with its twin in the kit's shipped library of
the same corner. A twin has the same related pin, pin, timing type, table kind and `when`. At each grid
point of the written table that lies inside the kit's index range, the kit's table is interpolated
bilinearly and the relative error (project - kit) / kit is taken. The command prints `name = value`
lines: per pad, arc class and corner the number of entries, the signed median and the median of the
absolute error (`median_pct`), and at the end `worst_median_pct`. The arc classes are combinational delay
and combinational slew, and enable, disable and receive will join them with their arcs. A missing kit file
or cell, a table whose rows disagree with its index, and a pad with no compared table each stop the
command with the file and line.

The `kit_comparison` bench runs the command at each corner, and the spec rows `kit_median` and
`kit_worst_median` hold every median and the worst of them to 25%, the specification's bound for plain
netlists. With `--report FOLDER` the command also writes `kit_comparison.md` (the medians), a CSV file of
every entry and a histogram per arc class and corner, named after the run. CI writes them to
`build/reports`, and the committed copies in `reports/` name the run that made them.

`padmodels findings` writes `reports/kit_findings_sg13g2.md`, the kit's own inconsistencies with the
file, cell, table and numbers of each.

## Method

A characterisation runs in stages: kit reading, deck generation, simulation, tables and the Liberty writer.

| Stage | Module | Result |
|---|---|---|
| kit reading | `kits/`, `kitlib.py`, `netlist.py` | ports, roles, supplies, header facts, grids, LEF area |
| decks | `decks/*.sp`, `benches.py` | SPICE text from templates with a title line |
| simulation | `spice.py` | measured values, cached by content |
| tables | `characterise.py` | NLDM tables on the kit's index grid |
| Liberty | `liberty.py` | `build/lib/CORNER/PAD.lib` |

The input is a straight ramp whose lower-to-upper threshold time equals the index value times
`slew_derate_from_library`. Delays run from the input's to the output's threshold crossing, and
transitions are the output's lower-to-upper threshold time divided by the derate. The sense of the arc
and the `function` come from the output levels around one simulated rise and fall of `c2p`. The `c2p`
capacitance is the charge that the input source delivers over one edge, divided by the core swing, with
rise and fall kept apart.

One ngspice process loads the models and the netlist once and runs many points from its `.control`
block, with `set num_threads=1`. The number of points in a session is a count from the kit data file,
and one worker per core (`-j N`) runs sessions in its own folder under `build/runs/`. A point counts
only when its last time point equals the stop time, its log holds no abort, error or failed measure and
ngspice exits with 0. A failed point raises an error that names the deck and the point, nothing is
cached for it and no value stands in for it. The cache key covers the deck, the ngspice version line,
`PDK_ROOT`, `PDK`, the `.spiceinit` text and the content of every file that ngspice reads, OSDI binaries
included.

Each cache entry is written under a temporary name in its own folder and then renamed, so a run that is
killed leaves either a whole entry or none. An entry that still cannot be read (cut short, or missing a
value) stops the run with a message that names the file. Delete that file, or the whole `build/cache`
folder, and run again. A run stopped with Ctrl-C (SIGINT) or SIGTERM ends its ngspice processes, keeps
every point that it had stored and exits with 130 or 143. The same command then simulates only the
points that are missing.

Each point stops at the end of its own input ramp plus the settle window of its load column, after each
of its two edges. The window is twice the column's settle time, which is measured from the ramp's end at
the column's slowest and fastest input slew, and the larger of the two counts. No column holds longer
than one window for the whole grid would, which is one and a half times the heaviest point's settle
time from the ramp's start. After a hold of one
and a half settle times, the fastest 1 pF point of sg13g2_IOPadOut16mA at typ fell 0.9 ps early against a
60 ns hold, because internal nodes settle after the pad does. The
settle time is the time to within 1% of the rail. The sense run at the heaviest grid point doubles as
the heaviest column's slowest-slew settle run, and the other settle runs hold each edge for the window
that its settle time gives. Every point must be within 1% of its rails before each edge and at the end,
or it fails. `padmodels stoptime` characterises the CI sample once with one window for the whole grid
(the heaviest point's) and once with a stop time per point, and compares every delay and slew of the
two.

## The sg13g2 netlist preparation

ngspice-45 stops with "Timestep too small", or crawls, at the internal node of the kit's `dantenna`
diode in the quiet tail after an edge. The diode's `darea` and `dperim` models carry a transit time of
700 ns (`tt=7.009E-007`), although the kit notes that the model is made for the reverse direction. The
project therefore writes a prepared copy of the kit netlist (`build/netlist/sg13g2_io.prepared.spi`) in
which every `dantenna` instance calls a project copy of the subcircuit whose models carry `tt=0`. Every
other card is the kit's own. `signoff` is given the same prepared netlist, so the characterisation and
the re-simulation solve the same circuit.
The kit netlist also leaves the substrate node `sub!` of the secondary protection's rppd resistor floating,
because ngspice treats `sub!` as a local node, so the DC operating point of every pad with a receive path
failed. The prepared netlist ties `sub!` to iovss in every subcircuit with an iovss port, where the P+ guard
ring holds the substrate.

The recipe was chosen by measurement (`padmodels convergence`, run `convergence 2026-12-22`, in
`reports/convergence.md`). At the four grid extremes of sg13g2_IOPadOut4mA, Out16mA, TriOut4mA and
InOut30mA, the kit netlist at default `gmin` failed every point at every corner. With `gmin=1e-7` or
`gmin=1e-6` it converged at typ and fast but failed or hung at slow, and `gmin=1e-6` left TriOut4mA short
of its rail at 10 pF. The prepared netlist converged at every point that was run. That run was made before
the substrate tie, so it does not cover InOut30mA at typ and fast, and its InOut30mA figures at slow were
taken without the tie. Against the kit netlist where that converged, the prepared netlist moves delays by
a median of 0.4% to 3.7% per corner (largest 5.1%) and slews by a median of 2.8% to 14.6% (largest
16.4%). The header comment of every written Liberty file gives these figures.

The run `convergence InOut30mA 2026-12-22`, in the same report, repeated the measurement for InOut30mA at
typ and fast with the tie. At both corners the prepared netlist and the kit netlist at `gmin=1e-7` and
`gmin=1e-6` converged at 4 of 4 points, and the kit netlist at default `gmin` at none. Against the kit
netlist at `gmin=1e-7`, the prepared netlist moves the delays of InOut30mA by a median of 0.17% at typ and
0.13% at fast (largest 0.26%) and its slews by a median of 2.05% and 1.57% (largest 2.89%). These
differences contain the tie as well as `tt=0`. InOut30mA at slow has not been measured with the tie.

## Results of this step

The CI sample is sg13g2_IOPadOut4mA and sg13g2_IOPadOut16mA at typ, slow and fast, with the `c2p` to
`pad` arc and the `c2p` capacitance, each point stopped after its own ramp and its column's window.
`signoff run signoff/sg13g2_io.toml` on that sample (run `run 2026-12-22 CI sample per-point stop`) ended
with SIGNOFF PASS, with its `arcs` check within 1% of its own ngspice
runs on every compared entry. The samples are committed under `models/lib/`. Every proof pad, arc kind,
format, analysis and fault that is not built yet stands on `signoff/pending`.

The kit comparison of the same libraries (run `kit comparison per-point stop 2026-12-22`, in
`reports/kit_comparison.md`)
gives medians of 6.5% to 8.2% for the combinational delay and 2.1% to 3.6% for the combinational slew, and
the worst median is 8.2% (Out16mA delay at slow). Every signed median is negative, so the kit's tables are
slower than the project's runs at every pad, class and corner (`reports/kit_findings_sg13g2.md`). The planted
fault `driver_length_doubled` doubles the channel length of Out4mA's output clamp transistors in the prepared
netlist. With it, the Out4mA medians at typ rose to 48.4% (delay) and 80.4% (slew), and `signoff run
--only faults` (run `signoff faults 2026-12-22`, on the libraries made before the stop time per point)
reported it caught by `kit_worst_median`.

`padmodels stoptime` (run `stop time 2026-12-22`, in `reports/stop_time.md`) characterised the CI sample
twice from an empty cache on 8 workers, once with one window for the grid and once with a stop time per
point. The sum of the grid's ngspice session times fell from 228.8 s to 154.1 s (ratio 1.49) and the
grid's wall time from 38.0 s to 29.2 s (1.30). With the sense and settle runs the arcs took 118.5 s
against 83.1 s of wall time (1.43) and 309.1 s against 264.6 s of session time (1.17), because the
stop time per point adds two settle runs per load column. Every one of the 1008 delays and slews agreed
within 0.5 ps or 0.1%, and the largest difference was 0.375 ps (Out4mA `cell_fall` at fast, 0.02 ns and
1 pF). Each arm was timed once, and times move between runs on this machine (the one-window arm's grid
session time of Out4mA at typ was 29.6 s in an earlier run of the same command and 40.5 s in this one),
so the ratios are single samples. The gain is small on the sg13g2 grids, whose slowest input
slew is 2.5 ns. It is meant for the receive arcs of the sky130 GPIO, whose slew index reaches 1500 ns.

The sky130 GPIO has its prepared netlist (the two input-path `sky130_fd_pr__esd_nfet_g5v0d10v5` at
w=5.4 l=0.6, for which the models have no bin, become `sky130_fd_pr__nfet_g5v0d10v5` of the same size) and
one OUT to PAD smoke point at DM=110 and SLOW=0 (`python -m padmodels.smoke`). `python -m
padmodels.smoke --sessions` (run `session sharing 2026-12-22`, in `reports/session_sharing.md`) ran three
points of that bench (0.26 ns input slew, 1, 2.5 and 5 pF) on one core in one ngspice session and then in
one process per point. They took 51.6 s against 64.5 s (ratio 1.25), which puts each extra model load at
about 6.4 s, and gave the same delays and slews to the 10 digits that ngspice prints. Two earlier runs
of the same command gave ratios of 1.16 and 1.37.
