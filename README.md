# periphery-padmodels

periphery-padmodels characterises the IO pads of sg13g2_io and sky130_fd_io with ngspice and writes,
for each pad, one Liberty file per corner that OpenSTA and Yosys read. Every arc, sense, table entry and
capacitance comes from the project's own ngspice runs on the kit's transistor netlist. The shipped
Liberty files are read only for their header facts (units, thresholds, `slew_derate_from_library`,
`nom_*`, operating conditions, `voltage_map`, supply names) and for the index grid of each arc. The levels
of each `input_voltage` and `output_voltage` group are those of its pins' supplies in the corner's
`voltage_map`. Each pin's `max_capacitance` and `max_transition` are the largest load and slew that its own
tables hold, so STA reports a load or slew that the tables would have to extrapolate. Note that OpenSTA
counts the pad pin's own capacitance in the load that it checks, as it does in the load at which it reads
the tables.

## Set-up and use

You need the commands of this machine's kind on PATH (ngspice, `signoff`) and `PDK_ROOT` set to the
folder of the process kits. Two commands do all the set-up:

| Command | What it does |
|---|---|
| `bash scripts/main.sh` | makes `.venv`, then characterises sg13g2_IOPadOut4mA at typ into `build/` and prints where the Liberty file went |
| `bash scripts/check.sh` | makes `.venv`, checks `signoff/pending`, runs the tests, characterises the CI sample and the pad ring's input pad, maps the pad ring at every corner, runs `signoff run signoff/sg13g2_io.toml` (the timed paths among its benches), writes the kit comparison report and prints `signoff/pending` |

`.venv` holds the package with pytest and matplotlib, which draws the kit comparison's histograms. After
set-up you can call the command directly:

```
.venv/bin/padmodels run --pad sg13g2_IOPadOut16mA --corner slow --corner fast -j 8
```

| Option | Meaning | Default |
|---|---|---|
| `--pad PAD` | pad to characterise; repeat for more | sg13g2_IOPadOut4mA |
| `--corner CORNER` | corner; repeat for more | typ |
| `--build DIR` | build folder, which holds the cache, the run folders and the prepared netlist | `build` |
| `--lib DIR` | Liberty folder; each pad and corner is written to `DIR/CORNER/PAD.lib` | `BUILD/lib` |
| `-j N` | ngspice workers, a positive count | one per core |
| `--index FILE` | refined index file | the one that the kit data file names |
| `--kit-grid` | run a pad and corner that the refined index holds no entry of on the kit's grid, unprobed, and say so in the Liberty header; without it such a pad and corner is refused before anything is simulated | off |

Every signal pad of the kit data file is taken: the output pads, the three-state and bidirectional pads and
the input pad sg13g2_IOPadIn. A pad whose truth table shows an arc that the characteriser does not build (a
receive output that moves with an input while the pad is forced, or a receive arc that depends on the input
state) is refused with a message that names that arc. The corners are typ, slow and fast, which take their
supplies and temperature from the kit's `typ_1p2V_3p3V_25C`, `slow_1p08V_3p0V_125C` and `fast_1p32V_3p6V_m40C`
libraries. Each library holds at its own supplies and temperature only. The slow library does not bound the
receive arc at -40 C, nor the driver pads with a 3.6 V IO supply on a 1.08 V core.

Every corner uses the resistor section `res_typ`, with the MOS and diode sections of its own process. The
kit's notebook SimInputPerformance (section Simulation) runs its slow MOS corner with `res_wcs`, and its
notebook SimOutDriveStrength (section Simulation) names no resistor section. The slow and fast corners still
keep `res_typ`, because `signoff` re-simulates them with `res_typ` and only the locked limits file can give it
another section. The written tables and the re-simulation therefore solve the same circuit. The choice moves
little. `python -m padmodels.studies.resistor_corner` characterised the CI sample at slow with `res_typ` and
`res_wcs` and at fast with `res_typ` and `res_bcs` (run `resistor corner 2026-12-23`, in
`reports/resistor_corner.md`). Out4mA, Out16mA and TriOut4mA did not move at all, because no current flows
through their resistors. On InOut30mA the series resistor of the pad's secondary protection lies on the
receive path. Its receive delays moved by a median of +0.26% at slow and -0.29% at fast, and its receive
delays and slews by at most 3.24 ps. Its other arcs and capacitances moved by at most 0.65 ps and 0.04 fF.
No `res_typ` table missed the other section's run by more than 0.51 of the arc bound.

Before anything is simulated, `padmodels run` and `padmodels refine` check the refined index whole against the
kit data. An entry of a pad, corner or arc that the kit does not hold, or whose grid is not the kit's grid with
its added points, is refused with the entry named. An index whose `[count]` of entries per pad and corner
disagrees with its entries (a file cut short) is refused. The command then checks that the build folder, its `cache`, `runs` and `netlist`
folders and the Liberty folder of every corner asked for can be written, and otherwise ends with
`padmodels: can't write in FOLDER`. `padmodels refine` checks the folders of its index file and report in the
same way. The prepared netlist, every Liberty file, the refined index and the refinement report are written under a temporary name and then renamed, so a
write that fails part-way (a full disk or a file-size limit) leaves the earlier file as it was and ends with a
message that names the file. A `-j` of 0, or anything but ASCII digits (`-j 1_6`, `-j +8`), ends the command
with exit code 2 before it reads the kit.

## Sign-off

The project needs the machine's `signoff` command. It re-simulates the written libraries with ngspice and
judges them. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending`, which CI prints. The locked limits files under
`signoff/` are copies of the project's lock and must not be edited.

`signoff`'s `reference` check compares tables only with the kits' standard-cell libraries. It therefore
reports that the kit ships none of the pads, and the project's own kit comparison stands in for it as the
`kit_comparison` bench of `signoff/sg13g2_io.toml`.

On the three-state pads `signoff` leaves more out (run `signoff three-state 2026-12-22`, in
`reports/signoff_coverage.md`). It simulates no `three_state_disable` table. With the pad declared `inout` it
simulates neither the enable arcs nor the receive arc of sg13g2_IOPadInOut30mA, nor its `c2p_en`
capacitance. It holds input capacitance to a factor of 1.35 only and compares no pad capacitance. Its logic
check pulls a pad with its driver off for about one time constant of the pad's own capacitance, so the Z pad
does not reach 10% of the rail and the check fails. Each of these stands on `signoff/pending` as a `tool:`
row, and the project's own benches stand in.

| Bench | Cell | What it runs | Spec rows |
|---|---|---|---|
| `direct_runs_out4ma`, `direct_runs_out16ma` | Out4mA, Out16mA | `c2p` capacitance | capacitance within 5% |
| `direct_runs_triout4ma` | TriOut4mA | disable arc; pad, `c2p` and `c2p_en` capacitance | arcs at most 1 of the bound; capacitance within 5% |
| `direct_runs_inout30ma` | InOut30mA | enable, disable and receive arcs; pad, `c2p` and `c2p_en` capacitance | as above |
| `truth_table_triout4ma`, `truth_table_inout30ma` | TriOut4mA, InOut30mA | DC truth table against `function` and `three_state` | no mismatch |

`padmodels direct` runs these benches. It takes the corner, the model header and the netlist from `signoff`
(`SIGNOFF_CORNER`, `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`), reads the side states from the written `function`
and `three_state`, and simulates afresh at two grid points and at one third of both intervals of every cell
of the written table, so that no interval of these arcs goes unjudged. It prints the worst point and
`bound_ratio`, the worst |table - ngspice| over 5% of ngspice or 2 ps, whichever is larger, and
`capacitance_error_pct`, the worst error of the written capacitance against a second method (see "Capacitance
against a second method"). An edge whose tables the refined index leaves out is printed as left out and not
judged, and a table that is missing for any other reason fails the bench. The direct runs are an accuracy
gate, so they never stand on the pending list.

Every deck runs at `reltol=1e-4` (the kit data file's options), and `signoff` gets the same option through
`[spice] options`. At the default 1e-3 the `p2c` rise transition of InOut30mA at fast (0.24 ns, 0.048 pF) read
67.6 ps against 63.5 ps at 1e-4 and 61.9 ps at 1e-5. At its default tolerance `signoff` also took steps of
up to 2.0 ns in the quiet tail of an edge and read a fall transition of TriOut4mA at typ (20 ps input, 7 pF)
as 6258 ps, where the same deck with 20 ps steps gave the 5888 ps of the table.

### The pending list

Every row of `signoff/pending` gives a key and a reason, and the reason starts with its kind.

| Kind | Meaning |
|---|---|
| `tool:` | `signoff` cannot serve the item. The reason names the project's spec row that stands in, as `stand-in: ROW`. |
| `unmet:` | a built part misses a figure, and the reason gives the measured error |
| `not built:` | a part of the specification does not exist yet |

`python -m padmodels.checks.pending` checks the list twice in `scripts/check.sh`, once before the characterisation
and once against `build/signoff/sg13g2_io/report.json`. It fails when a row does not parse or repeats a key,
when an `unmet:` or `tool:` row concerns an accuracy gate, when an `unmet:` row concerns a spec row that a
`tool:` row names as its stand-in, when a `not built:` row concerns a gate whose bench exists or whose guarded
part is not itself listed as not built, and when a `tool:` row's stand-in is missing from the report or did not
pass. A `tool:` row may still name a gate's spec row as its stand-in, since that is read from its reason and not
its key. The accuracy gates are the kit comparison, the direct runs (which guard the three-state and receive
arcs), the timed paths (which guard the pad-ring design), and the IBIS playback and I-V check (which guard the
IBIS files, `padmodels:format:ibis`).

A row concerns the spec rows and benches of `signoff/sg13g2_io.toml` that its key names, however the key is
spelled. The key is read as words of letters and digits, split at any other character (`:`, `_`, `.`, `-`,
`/`) with case aside, and its first part and the check words `spec`, `bench` and `analysis` are left out. A
spec row is named when every remaining word is a word of its name or of its figure, and a bench is named when
every remaining word is a word of the bench's name, which brings in every spec row whose figure that bench
measures. So `padmodels:kit:worst_median`, `sg13g2_io:spec:kit_worst_median` and
`padmodels:kit_comparison:worst_median_pct` all name the spec row `kit_worst_median`, and
`padmodels:truth_table:triout4ma` names `truth_table_triout4ma`. `NAME:spec:PATTERN` also takes the spec rows
whose names match the pattern, and `NAME:spec` alone takes all of them. A spec row or bench belongs to a gate
when its bench is the gate's bench or one of its benches per cell (`direct_runs_out4ma`). A gate that the
configuration holds no row of yet is still recognised by its own name in the key.

A key also names a gate by its words alone, whether or not it names any row of the configuration. For this the
key past its first part is split into words at every non-letter and at each change of case, a plural `s` is
dropped, and each pair of neighbouring words is also read joined. The words are listed below, and a check part
of `kit` alone names the kit comparison. So `padmodels:kit:median_error`, `padmodels:analysis:timed_path`,
`padmodels:analysis:unseen_points` and `padmodels:ibis:I-V` each name a gate.

| Gate | Words |
|---|---|
| kit comparison | `median`, `comparison`, `compare` |
| direct runs | `direct`, `unseen` |
| timed paths | `timed`, `path` |
| IBIS playback | `playback` |
| IBIS I-V | `iv` |

## Kit comparison

`padmodels compare --corner typ` compares every written table with its twin in the kit's shipped library of
the same corner. A twin has the same related pin, pin, timing type, table kind and `when`. At each grid
point of the written table that lies inside the kit's index range, the kit's table is interpolated
bilinearly and the relative error (project - kit) / kit is taken. The command prints `name = value`
lines: per pad, arc class and corner the number of entries, the signed median and the median of the
absolute error (`median_pct`), and at the end `worst_median_pct`. The arc classes are the delay and slew of
the combinational, enable and receive arcs, and the disable delay. A kit transition table that equals the
delay table of its arc entry for entry is a copy, not a measured transition, so it has no twin and the
command prints it. The kit's disable transitions are such copies, so the written disable transitions are
compared with nothing. A missing kit file
or cell, a table whose rows disagree with its index, and a pad with no compared table each stop the
command with the file and line.

After the gate lines of each corner the command prints a median per table, so the rise and fall tables of an
arc stand apart, as plain lines that begin with `per table at CORNER:` and hold no `=`. They are not figures,
and nothing gates them. A class median can hide a table that is far off, because it falls between the
medians of its two tables. The receive delay of InOut30mA at fast, for example, has a class median of 4.6%
while its `cell_rise` table alone reads 171% (run `kit comparison 2026-12-23`).

The `kit_comparison` bench runs the command at each corner, and the spec rows `kit_median` and
`kit_worst_median` hold every median and the worst of them to 25%, the specification's bound for plain
netlists. With `--report FOLDER` the command also writes `kit_comparison.md` (the medians per class and
per table), a CSV file of every entry with its arc and a histogram per arc class and corner, named after the
run. CI writes them to `build/reports`, and the committed copies in `reports/` name the run that made them.

`padmodels findings` writes `reports/kit_findings_sg13g2.md`, the kit's own inconsistencies with the
file, cell, table and numbers of each. Among them are the `input_voltage` and `output_voltage` groups whose
levels differ by more than 1 mV from the `voltage_map` entry of the supply of the pins that name them (the
related power pin for the high levels, the related ground pin for the low ones). The kit's sg13g2 groups keep
the typ levels of 3.3 V and 1.2 V at slow and fast. A library without a `voltage_map` stops the command.

The last sections of the findings compare the kit with the written libraries, which `--written` names with
`{corner}` filled in (default `build/lib/{corner}/*.lib`). A corner that matches no library, a garbled
library and a written cell that the kit lacks each stop the command. The sections are:

| Section | Content |
|---|---|
| Bias of the kit | the signed median per pad, arc class and corner, from the kit comparison |
| Kit tables flat along the input slew | kit tables whose every entry lies within the arc bound (5% or 2 ps) of the entry at the smallest slew, where the written table moves past that bound, with both figures in units of the bound, and a table of the pads and corners compared and those with no written library |
| Pin capacitance | the written `capacitance` of the `pad`, `c2p`, `c2p_en` and `p2c` pins over the kit's, per pad and corner |

The committed findings read the CI sample of the run `run 2026-12-23 CI sample` and the other six signal pads
at typ from the run `findings pads typ 2026-12-23`, which wrote them with `padmodels run --lib` into one
folder beside the CI sample. The receive `cell_rise` of IOPadIn and of every bidirectional pad is flat in the
kit at every corner, while the written table moves by 105 times the bound at typ (0.074 ns at 0.12 ns to
-0.789 ns at 3.5 ns). The written pad capacitance is 0.50 to 0.69 of the kit's, and the core pins 1.02 to 1.26
times the kit's.

## Timed paths of the pad ring

The written libraries are used in a small design, `designs/pad_ring/`, whose ports are all pads. Yosys maps it
at each corner on the written pad libraries and the kit's standard cells, OpenSTA times its paths with the
board nets given as SPEF, and ngspice runs the same paths on the same netlists as the characterisation.

| Port | Pad cell | Connects to |
|---|---|---|
| `in_a`, `in_b`, `in_en`, `in_dir` | sg13g2_IOPadIn | the core |
| `out16` | sg13g2_IOPadOut16mA | `in_a` by a wire |
| `tri4` | sg13g2_IOPadTriOut4mA | `c2p` from `in_a`, `c2p_en` from `in_en` |
| `io30` | sg13g2_IOPadInOut30mA | `c2p` from `in_b`, `c2p_en` from `in_dir`, `p2c` to the core |
| `out4` | sg13g2_IOPadOut4mA | `p2c` of `io30` by a wire |
| `outx` | sg13g2_IOPadOut16mA | `in_a` xor `p2c` of `io30`, on one kit standard cell |

The Yosys script `designs/pad_ring/map.tcl` keeps the tri-state buffers (`tribuf`), maps the ports with
`iopadmap` (input pads, output pads, `-toutpad` for TriOut4mA and `-tinoutpad` for InOut30mA, each with
`c2p_en` as an active-high enable), turns the `out4` pad into Out4mA and maps the core logic with
`abc -liberty` on the kit's standard cells of the corner. Any Yosys error stops CI, and its warnings are
printed. Yosys warns twice that it "has only limited support for tri-state logic", once for each `1'bz`
assignment of the Verilog. That support is all the ring needs, because `iopadmap` merges both tri-state
buffers into the pad cells, so the mapped netlist holds no tri-state logic outside the pads. ABC's note that
the network is combinational is the third warning. The ring's input pad, sg13g2_IOPadIn, is characterised for
the ring alone into `build/ring/lib` (committed as `models/ring/lib`), on the index that `padmodels refine`
gave it at every corner, and `signoff` does not judge it as a cell.

Every output and bidirectional port carries one board net from its pad pin to the port, in three cases
(`designs/pad_ring/board.toml`): a ladder of five 50 Ohm, 1 pF sections ending in 2 pF, and a lumped 1 pF
(the lightest load of the kit's pad grids) and 5 pF. The project writes one SPEF file for each board net.
A lumped net puts its capacitor on the pad pin, because OpenSTA 3.1.0 silently drops a net whose only
capacitor sits on the port (wire capacitance 0, no warning). ngspice gets the same ladder as resistors and
capacitors.

OpenSTA's `write_sdf` gives a three-state IOPATH its enable delays only, and `read_sdf` then leaves the
`c2p_en` to `pad` arcs unannotated without a message. The project therefore takes the disable delays from
`report_dcalc`, writes each three-state IOPATH in the six-value form (01, 10, 0Z, Z1, 1Z, Z0), and reads the
SDF back. All 40 arcs of the ring are annotated at every corner and board net.

### Paths and their gate

| Path | From | Through | To | Gated |
|---|---|---|---|---|
| `in_a_to_out16` | `in_a`, either edge | IOPadIn, Out16mA | `out16` | yes |
| `in_en_to_tri4_high`, `in_en_to_tri4_low` | `in_en`, rising (the enabling edge) | IOPadIn, TriOut4mA with `c2p` at 1 or 0 | `tri4` | yes |
| `in_b_loopback_io30_to_out4` | `in_b`, either edge | IOPadIn, InOut30mA `c2p` to `pad` to `p2c`, Out4mA | `out4` | yes |
| `in_a_xor_to_outx` | `in_a`, either edge | IOPadIn, the xor standard cell, Out16mA | `outx` | no |

OpenSTA reads the pad libraries first, because `set_input_transition` takes the slew thresholds of the first
library read, and uses its default delay calculator. The input ports get a 0.5 ns transition, and ngspice
drives them with the straight ramp of the characterisation. The other inputs are held at the levels that
`designs/pad_ring/paths.toml` gives, in ngspice and as case analysis in STA, so that the xor's side input is
the same in both. `sta_internal_bidirect_instance_paths_enabled` is set, which OpenSTA needs for the path
through the `inout` pad. A path from the enable is timed from its enabling edge only (`-rise_from in_en`),
because OpenSTA also builds a path from the disabling edge through the `three_state_disable` arc, and a pad
that turns off crosses no threshold that ngspice could measure. In ngspice the enabled pad's port is held at
the opposite rail by a switch that opens when `in_en` crosses its threshold. Every crossing is taken at the
library's thresholds, and the end pin must be within 1% of its rails before each edge and at the end.

The `timed_paths` bench of `signoff/sg13g2_io.toml` runs `padmodels paths` at each corner. Its spec rows
hold the worst |STA - ngspice| / ngspice of the gated paths to 10%, rise and fall, over all three board nets,
and the count of arcs that the SDF leaves unannotated to 0. It is an accuracy gate, so it never stands on the
pending list. The path through the standard cell is printed stage by stage and not gated, because the kit's
standard-cell tables are not the project's. The Arnoldi delay calculator is printed beside the default on the
ladder. OpenSTA 3.1.0 crashes in Arnoldi on a net that has no resistor, so the lumped nets have no Arnoldi
figure.

The ring's decks add `.option gmin=1e-11` (the `[cells]` table of the kit data file). At ngspice's default
of 1e-12 the ring's operating point failed as soon as a standard cell loaded a `p2c` net, with "trouble with
padmodels_darea" at the DCNDiode of an input pad. With the xor replaced by a resistor, the deck of
`in_a_to_out16` at typ and 5 pF converges at the default as well, and there `gmin=1e-11` moves the path
delays by at most 6 fs.

The run `timed paths 2026-12-23` (`padmodels paths --corner typ --corner slow --corner fast --report
reports/timed_paths.md`) gave every gated path within 4.7% of ngspice. The worst of each edge and corner:

| Corner | Rise | Fall |
|---|---|---|
| typ | +3.13% (`in_en_to_tri4_high`, 1 pF) | -4.16% (`in_b_loopback_io30_to_out4`, ladder) |
| slow | +2.89% (`in_en_to_tri4_high`, ladder) | +3.14% (`in_en_to_tri4_low`, 1 pF) |
| fast | +3.23% (`in_en_to_tri4_high`, 1 pF) | +4.61% (`in_en_to_tri4_low`, 1 pF) |

On the ladder, Arnoldi read the same paths 1.8% to 18.6% slow, against -4.4% to +3.0% with the default
calculator. The path through the standard cell was within 5.9% at every corner, but its stages are not: the
xor's own arc reads 13% to 26% slow, and the rising receive stage of IOPadIn reads 11 to 26 ps slow (16 ps,
35%, at typ). Direct runs of that receive table at typ into lumped loads (476 delays and slews at grid points
and one third of every interval, as the `direct_runs` benches take them) agree within 0.90 of the arc bound,
and within 0.2 of it near 0.4 ns and 0.08 pF, so the difference lies between a lumped load and the gate inputs that the ring puts on `p2c`, whose
charge does not follow a linear capacitance.

The three-state pads are indexed by the external load, as `signoff`'s arcs check and the kit's tables are,
while OpenSTA adds the pad pin's own capacitance (0.105 to 0.248 pF) to the net. That is what makes the enable
paths at 1 pF read 2.8% to 4.6% slow. A copy of the TriOut4mA and InOut30mA tables indexed by total load
(`python -m padmodels.studies.self_load`, run `self load 2026-12-23`, in `reports/self_load.md`) reads those
paths within 0.3% in OpenSTA, but `signoff` places each index value as an external load beside the pad's own
capacitance and fails 4 of its 72 items on it (worst 1.70 of the bound, the enable rise transition of
TriOut4mA at typ), where the written tables pass every item (worst 0.20). No index is read correctly by both,
so the tables stay indexed by external load, the timed-paths gate holds the OpenSTA side to 10%, and the item
stands on `signoff/pending` (padmodels:design:three_state_self_load) with both figures. `padmodels paths`
prints the total-load reading of every path beside the gated one. The sky130 GPIO, whose extracted PAD
capacitance is 1.99 pF, will need the same decision made on its own figures.

### Timing the ring yourself

`padmodels paths` maps the ring, writes the SPEF and SDF files and runs every path in ngspice. It reads the
pad libraries from `build/lib/CORNER` and `build/ring/lib/CORNER`, so characterise those first.

```
.venv/bin/padmodels run --pad sg13g2_IOPadIn --corner typ --lib build/ring/lib
.venv/bin/padmodels paths --corner typ --build build/paths -j 8
.venv/bin/padmodels paths --corner typ --no-spice         # mapping, SPEF and SDF only
```

The mapped netlist lands in `build/paths/ring/typ/map/pad_ring.v`. Each board-net case (`ladder`,
`lumped_1pf`, `lumped_5pf`) has a folder `build/paths/ring/typ/CASE/sta/` that holds the SPEF file of every
board net under `spef/` and the written SDF (`ring.sdf`). To time a path in OpenSTA by hand:

```
foreach lib [glob build/lib/typ/*.lib build/ring/lib/typ/*.lib] { read_liberty $lib }
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog build/paths/ring/typ/map/pad_ring.v
link_design pad_ring
foreach spef [glob build/paths/ring/typ/ladder/sta/spef/*.spef] { read_spef $spef }
set sta_internal_bidirect_instance_paths_enabled 1
set_input_transition 0.5 [all_inputs]
report_checks -unconstrained -from [get_ports in_b] -through [get_pins pad_io30/pad] -rise_to [get_ports out4] -fields {slew cap}
```

## Grid refinement

The kit's index grids are too coarse for some arcs, so every table is written on a refined index.
`padmodels refine` probes every cell of the kit's grid once, at 0.6 of its slew interval and 0.6 of its load
interval. Where bilinear interpolation of the four grid runs around a probe misses the probe's own run by more
than half the arc bound (2.5% or 1 ps, whichever is larger), the midpoints of that cell's intervals join both
axes, the new grid points are simulated and the cells that this makes are probed in the next round. After at
most three rounds of splitting, the cells of the last round are probed once more. A table that still misses
then is left out of the written library together with the other table of its edge (`cell_rise` with
`rise_transition`), and its miss stands on `signoff/pending` as an `unmet:` row of that arc. Every arc kind
takes part: combinational, enable, disable and receive. The probes never land on `signoff`'s between-point
(the centre of a written cell) or on the direct runs' points (one third of a written interval), however often
a cell is split, so both stay unseen by the fit.

```
.venv/bin/padmodels refine -j 8                       # the proof pads at every corner
.venv/bin/padmodels refine --pad sg13g2_IOPadIn --corner typ
```

The command writes the refined index of each pad, corner and arc to `src/padmodels/kits/sg13g2_index.toml`,
which names its generator and run, and the report `reports/grid_refinement.md`. Commit both. `padmodels run`
and CI simulate the committed index and probe nothing. The Liberty header comment names the run of the index
and lists the points that it added, and a pad and corner with no entry in the index runs only with
`--kit-grid`, on the kit's grid, and its header says that this grid is the kit's, unprobed. Run `padmodels refine` again, and then rebuild the samples under `models/`, whenever a change
moves the tables: the netlist preparation, a bench or deck template, the model header or its options, or the
kit's grids. It prints the `signoff/pending` rows that any table left out needs, and the pending check in CI
fails while one of them is missing or while a row names a table that the index writes.

In the run `refine 2026-12-22` (the four proof pads at typ, slow and fast, and the six other signal pads at
typ), only the receive arcs needed points. The receive arc of InOut30mA missed its probes by up to 1.611 (typ),
2.868 (slow) and 0.875 (fast) of the arc bound on the kit's grid and by at most 0.491, 0.419 and 0.444 after
two, two and one rounds, which added 98, 189 and 58 grid points. The combinational, enable and disable arcs
of the proof pads missed by at most 0.205, 0.154 and 0.131 of the bound and gained no point. No table was
left out. On 8 workers the proof pads took 2 min 59 s of wall time, 1,316 probes and 2,075 points in all
with 1,245 core-seconds, of which the receive arcs took 995 points and 534 core-seconds. The receivers of
IOPadIn, InOut4mA and InOut16mA at typ missed by the same 1.611 before and 0.490 after, and gained the same
points as InOut30mA.

The worst first-round probe (the InOut30mA receive `cell_rise` at typ, 0.96 ns and 0.0768 pF) was compared
with an independently written simulation (tests/test_refine_crosscheck.py, its own deck with a `pwl` pad
ramp, 2 ps steps and the crossings found in Python). It gave -41.12 ps with `c2p` at either level, against
the probe's -40.86 ps, and the bilinear value of the four kit-grid entries around it in the committed sample
is the -44.15 ps that the index records. The miss recomputed from the second simulation is 1.473 of the
bound, against the reported 1.611.

## Method

A characterisation runs in stages: kit reading, deck generation, simulation, arc discovery, tables and the
Liberty writer. The checks that `signoff` runs as benches and the one-off studies sit in folders of their
own, so product code, verification and studies can be told apart.

| Stage | Module | Result |
|---|---|---|
| kit reading | `kits/`, `kitlib.py`, `netlist.py` | ports, roles, supplies, header facts, grids, LEF area |
| decks | `decks/*.sp`, `benches.py` | SPICE text from templates with a title line |
| simulation | `spice.py` | measured values, cached by content |
| arc discovery | `discovery.py`, `arcs.py` | truth table, `function`, `three_state`, arcs with kind and sense |
| tables | `characterise.py`, `tables.py` | NLDM tables on the refined index, pin capacitances |
| grid refinement | `refine.py` | the refined index and its report, written by `padmodels refine` |
| Liberty | `liberty.py` | `build/lib/CORNER/PAD.lib` |
| checks | `checks/` | kit comparison, direct runs, truth tables, the agreement rule, the pending rules and kit findings, as `name = value` figures for `signoff`'s benches |
| studies | `studies/` | convergence, stop time, session sharing and the sky130 smoke, each with its report under `reports/` |

The input is a straight ramp whose lower-to-upper threshold time equals the index value times
`slew_derate_from_library`. Delays run from the input's to the output's threshold crossing, and
transitions are the output's lower-to-upper threshold time divided by the derate.

Note that the rise delay of sg13g2_IOPadOut4mA and sg13g2_IOPadOut16mA follows the upper part of the `c2p`
edge (its last tenth at slow), because their level shifter trips close to the core rail. Their tables hold for
`c2p` driven by a standard cell placed beside the pad. A `c2p` edge with a slow RC tail, such as a weak cell
gives through a long route, is timed short. The receiver trips close to iovss on a falling pad, so in the same
way a pad edge with a slow tail is timed short on the receive arc.

### Truth table and arcs

Each pad starts with a truth table of DC operating points over every state of `c2p` and `c2p_en`. The pad
is probed by 100 kOhm to each rail in turn. It reads 0 or 1 when it stays within 10% of that rail under
both probes and Z when it follows each probe to within 10%; any other reading fails the pad. Where the pad
has a receive output, the pad is also forced to each rail in every state and `p2c` is read. The `function`,
the `three_state` condition and the enable polarity are taken from this table, never from the kit's
Liberty file.

| Arc | Found from | Sense | Tables |
|---|---|---|---|
| `c2p` to `pad`, combinational | a driven state in which `c2p` moves the pad | from a simulated edge pair at the heaviest grid point, which must agree with the table | measured at the enabling level |
| `c2p_en` to `pad`, `three_state_enable` | a Z state whose enable change drives the pad | from the enable edge that turns the pad on (rising: `positive_unate`) | rise with `c2p`=1, fall with `c2p`=0 |
| `c2p_en` to `pad`, `three_state_disable` | a driven state whose enable change leaves Z | from the enable edge that turns the pad off (falling: `negative_unate`) | `cell_rise` is 0 to Z (`c2p`=0), `cell_fall` 1 to Z |
| `pad` to `p2c`, combinational | `p2c` follows the forced pad in every state and moves with no other input | from the forced levels, confirmed by an edge pair | measured with the driver off |

No arc is written from `c2p` through the pad to `p2c`. The truth table shows that path, because `p2c`
follows `c2p` when the pad is only probed and the driver is on, while with the pad forced it follows the pad
alone. Its delay depends on the pad's board load, which no index holds, so STA composes it from `c2p` to
`pad` and `pad` to `p2c`. OpenSTA builds such a path only with `set sta_internal_bidirect_instance_paths_enabled 1`,
so set it when you time a loopback through an `inout` pad. The sg13g2 pads have no mode pin, and no arc of
theirs exists in only some input states, so none carries `when` or `sdf_cond`. The `c2p_en` condition of
the data arc is the `three_state` condition. Where a pin pair does carry conditional arcs, its default arc
takes the worst conditional entry at every point (`padmodels.arcs.default_arc`), and `python -m
padmodels.arcs check-default FILE...` reports every entry where the default is faster, with both values,
and fails. CI runs it on every written library, and on the sg13g2 libraries it reports that there was
nothing to compare.

### Three-state and receive benches

| Figure | Bench |
|---|---|
| enable delay and transition | The pad is held at the rail opposite its driven level by a switch that opens when the enable crosses its input threshold. The switch must carry under 1 uA before the edge, and the pad must end within 1% of its driven rail. Each point holds the settle window of the data arc's load column. |
| disable delay | The pad is held at the output threshold by an ideal source, so the load carries no current. The delay runs from the enable's threshold crossing to the last crossing of 10% of the source's current before the edge. The current must end below 10% and must not turn round past 10%. |
| disable transition | The time that the same current takes from the upper to the lower slew share of its value before the edge, divided by the derate. OpenSTA warns about a disable arc without transition tables, and a Z pad has no voltage slew of its own. |
| receive delay and transition | The pad is driven by an ideal ramp over the IO supply and `p2c` carries the kit's receive load grid. The arc is first run in every input state at the middle and the far corner of the grid, and a state that moves a figure by more than 2.5% or 1 ps would refuse the pad. The grid is then measured in the slowest driver-off state. |
| pin capacitance | A ramp at the middle slew of the pin's grid, up and down, each held for 20 ns, and the charge that its source delivers over the swing, rise and fall apart. The pad is measured with the driver off and no load, `c2p` with the driver on and `c2p_en` with `c2p`=0, both with the first grid load on the pad. The source's DC current must add under 1% to the charge. |

The receiver of the bidirectional pads trips well below half of the IO swing, so a slowly rising pad
switches `p2c` before the pad reaches its input threshold. The receive arc is therefore the one arc whose
delays may be negative; InOut30mA at typ gives -789 ps at the 3.5 ns index. Its transitions must be
positive like every other. The pad's charge capacitance was compared with a small-signal run (imaginary
admittance at 10 MHz, averaged over 11 levels across the swing) on TriOut4mA at typ
(tests/test_pad_capacitance.py): 0.1100 pF by charge against 0.1101 pF small-signal.

One ngspice process loads the models and the netlist once and runs many points from its `.control`
block, with `set num_threads=1`. The number of points in a session is a count from the kit data file,
and one worker per core (`-j N`) runs sessions in its own folder. Every run makes a run folder of its own
under `build/runs/`, named by its start time, with one folder a worker inside it, so two runs on one build
folder share the cache but never a deck or a log. The logs stay there after the run. A point counts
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

A session that starts or finishes no point for 30 minutes is taken as hung and killed. The first point
that it did not finish fails, with the session's deck and log kept under a name of their own
(`DECK.hung-N.sp` and `.out`) and named in the error. Every point finished before it is judged and stored,
and the points after it run in a new session. The point that hung is never run again, so a hang costs one
guard period. A session that hangs before its first point fails every point, and one that hangs while
quitting after its last point keeps them all. Each ngspice process runs with `OMP_NUM_THREADS=1`.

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

### Capacitance against a second method

The direct runs compare every written `rise_capacitance` and `fall_capacitance` with a second method that does
not repeat the characterisation's ramp. The second method integrates the small-signal capacitance
C(V) = Im(Y) / (2 pi f) at 10 MHz over DC levels from rail to rail (17 even levels, at least 9, with intervals
halved where the area still moves) and adds the charge that this integral cannot see where a stage behind the pin
switches regeneratively. `capacitance_error_pct` is the worst |written - second| / second over both edges of
every compared pin, and the `direct_*_capacitance` rows hold it to 5%.

A regenerative stage, such as the level shifter behind `c2p` of Out4mA and Out16mA, moves its charge as a step in
Q(V) at its trip. Within its hysteresis the DC operating point lands on whichever branch Newton finds, so no
operating point gives an edge's capacitance there. The bench therefore takes the trip of each edge as the level
of the largest input current on a 100 ns ramp, and a window from 10 mV below the lower trip to 10 mV above the
higher one. The pin is stepped across the window in 1 ns, from the operating point at one end, and held for
100 ns. The DC current of the input is taken out of the step's charge, and the charge over the last two quarters
of the hold must agree within 0.1% of the step's charge. The rising and the falling step must agree within 1%,
or the window does not span the hysteresis and the bench fails. The flip charge of an edge is its step charge
less the small-signal integral over the window, and the second method gives
(integral over the swing + flip charge) / swing. A negative small-signal capacitance outside the window also
fails the bench, because it marks a regenerating stage that no step covers.

On the 100 ns ramp the level shifter of `c2p` trips at 0.976 V rising and 0.564 V falling at typ, while its DC
operating points leave the lower branch near 0.58 V, where the bench reads a negative small-signal capacitance.
The rising edge follows the lower branch far above the level at which the operating points have left it, because
the shifter's weak pull-up regenerates slowly. The window must therefore span 0.55 V to 0.99 V, and the step
carries about half of the charge of these two pins. The core pins of TriOut4mA and InOut30mA, whose stages show
only a Miller peak, give a flip charge of at most 0.053 fC (0.2% of their charge), and the pads at most 2.2 fC
(0.3%).

Run `capacitance methods 2026-12-24` compared the same libraries with the small-signal integral alone. Every pin
agreed within 3.8% except `c2p` of Out4mA and Out16mA, which missed by 17.6% to 20.2% at every corner (0.0342 pF
small-signal against 0.0402 and 0.0406 pF written at typ). Below the shifter's trip the two methods agreed within
0.1% (15.87 fC by charge and 15.88 fC small-signal from 0 to 0.55 V at typ), so the miss is the charge of the flip.

The table gives run `capacitance methods 2026-12-24c`, the bench as committed, on the libraries of run
`capacitance methods 2026-12-24`, with the capacitance benches of each corner on two workers. The step share is
the part of the rising charge that the step carries. The second table gives `capacitance_error_pct` per bench
and corner. An earlier version of the bench, which held each step for 200 ns and stepped the locating ramp at
20 ps (run `capacitance methods 2026-12-24b`), gave every figure within 0.04 of a percentage point of these.

| Pad | Pin | Corner | Written rise / fall (pF) | Small-signal integral (fC) | Step window (V) | Flip charge rise / fall (fC) | Second method rise / fall (pF) | Error rise / fall | Step share |
|---|---|---|---|---|---|---|---|---|---|
| Out4mA | `c2p` | typ | 0.040247 / 0.040596 | 41.11 | 0.5537 to 0.9859 | 7.371 / 7.348 | 0.0404 / 0.040381 | 0.38% / 0.53% | 54% |
| Out4mA | `c2p` | slow | 0.038576 / 0.038385 | 34.96 | 0.4741 to 0.9844 | 6.458 / 6.447 | 0.038351 / 0.038341 | 0.59% / 0.12% | 62% |
| Out4mA | `c2p` | fast | 0.042756 / 0.042771 | 47.94 | 0.6282 to 0.9461 | 8.415 / 8.403 | 0.042692 / 0.042684 | 0.15% / 0.21% | 44% |
| Out16mA | `c2p` | typ | 0.040248 / 0.0406 | 41.11 | 0.5537 to 0.9859 | 7.37 / 7.349 | 0.040399 / 0.040381 | 0.37% / 0.54% | 54% |
| Out16mA | `c2p` | slow | 0.038578 / 0.038385 | 34.96 | 0.4741 to 0.9844 | 6.458 / 6.447 | 0.038351 / 0.038341 | 0.59% / 0.12% | 62% |
| Out16mA | `c2p` | fast | 0.042759 / 0.042779 | 49.22 | 0.6279 to 0.9456 | 7.133 / 7.122 | 0.042693 / 0.042684 | 0.16% / 0.22% | 44% |
| TriOut4mA | `c2p` | typ | 0.033368 / 0.033233 | 39.65 | 0.5453 to 0.6002 | 0.01121 / 0.01117 | 0.033054 / 0.033054 | 0.95% / 0.54% | 18% |
| TriOut4mA | `c2p` | slow | 0.031721 / 0.031551 | 33.88 | 0.4822 to 0.5454 | 0.05279 / 0.05293 | 0.031422 / 0.031422 | 0.95% / 0.41% | 20% |
| TriOut4mA | `c2p` | fast | 0.03536 / 0.035086 | 46.11 | 0.6048 to 0.657 | 0.02839 / 0.02671 | 0.034954 / 0.034952 | 1.16% / 0.38% | 16% |
| TriOut4mA | `c2p_en` | typ | 0.026585 / 0.027484 | 33.06 | 0.5523 to 0.6 | 0.02128 / 0.02039 | 0.027571 / 0.02757 | 3.58% / 0.31% | 13% |
| TriOut4mA | `c2p_en` | slow | 0.025264 / 0.026254 | 28.36 | 0.4881 to 0.5443 | 0.01843 / 0.02015 | 0.026272 / 0.026274 | 3.84% / 0.07% | 16% |
| TriOut4mA | `c2p_en` | fast | 0.027947 / 0.028894 | 38.2 | 0.6138 to 0.6566 | 0.01618 / 0.02537 | 0.028954 / 0.028961 | 3.48% / 0.23% | 11% |
| TriOut4mA | `pad` | typ | 0.10995 / 0.10994 | 362.9 | 3.261 to 3.3 | -0.0005731 / 0.0009234 | 0.10996 / 0.10996 | 0.00% / 0.02% | 1% |
| TriOut4mA | `pad` | slow | 0.11555 / 0.11551 | 346.6 | 2.964 to 3 | -0.001005 / 0.001121 | 0.11553 / 0.11553 | 0.02% / 0.02% | 1% |
| TriOut4mA | `pad` | fast | 0.10456 / 0.10457 | 376.5 | 3.562 to 3.6 | -0.0003863 / 0.000718 | 0.10457 / 0.10457 | 0.01% / 0.01% | 1% |
| InOut30mA | `c2p` | typ | 0.033366 / 0.033166 | 39.65 | 0.5453 to 0.6001 | 0.01176 / 0.01185 | 0.033055 / 0.033055 | 0.94% / 0.34% | 18% |
| InOut30mA | `c2p` | slow | 0.031721 / 0.031551 | 33.88 | 0.4822 to 0.5454 | 0.05296 / 0.05295 | 0.031423 / 0.031423 | 0.95% / 0.41% | 20% |
| InOut30mA | `c2p` | fast | 0.035344 / 0.035086 | 46.11 | 0.6048 to 0.6565 | 0.02427 / 0.02375 | 0.034952 / 0.034952 | 1.12% / 0.38% | 16% |
| InOut30mA | `c2p_en` | typ | 0.026585 / 0.027484 | 33.06 | 0.5523 to 0.6 | 0.02138 / 0.02067 | 0.027571 / 0.02757 | 3.58% / 0.31% | 13% |
| InOut30mA | `c2p_en` | slow | 0.025263 / 0.026254 | 28.36 | 0.4881 to 0.5443 | 0.01841 / 0.02024 | 0.026272 / 0.026274 | 3.84% / 0.07% | 16% |
| InOut30mA | `c2p_en` | fast | 0.027946 / 0.028895 | 38.2 | 0.6138 to 0.6566 | 0.01513 / 0.02562 | 0.028952 / 0.02896 | 3.48% / 0.23% | 11% |
| InOut30mA | `pad` | typ | 0.23606 / 0.23601 | 777 | 0.3687 to 3.3 | 1.958 / 1.948 | 0.23604 / 0.23604 | 0.01% / 0.01% | 89% |
| InOut30mA | `pad` | slow | 0.2477 / 0.24773 | 741.8 | 2.967 to 3 | -0.0003794 / -0.0001001 | 0.24726 / 0.24726 | 0.18% / 0.19% | 1% |
| InOut30mA | `pad` | fast | 0.22625 / 0.22618 | 812.4 | 0.4679 to 0.7327 | 2.177 / 2.177 | 0.22628 / 0.22628 | 0.01% / 0.04% | 8% |

| Bench | typ | slow | fast |
|---|---|---|---|
| Out4mA | 0.533 | 0.585 | 0.206 |
| Out16mA | 0.541 | 0.592 | 0.223 |
| TriOut4mA | 3.577 | 3.837 | 3.478 |
| InOut30mA | 3.577 | 3.839 | 3.477 |

The written `c2p_en` capacitance differs by 3.4% to 3.9% between rise and fall, and the second method lies within
0.3% of the fall and within 3.9% of the rise.

Note that the step share of InOut30mA's pad at typ is 89%. Its rising ramp draws its largest current at the
junction capacitance near 3.3 V, not at a flip, so the window runs from 0.37 V to the rail and the comparison of
that pin at that corner rests mostly on the step's charge. The small-signal integral alone gave that pin 0.26% in
run `capacitance methods 2026-12-24`.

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

## The sky130 netlist

The sky130 GPIO (`sky130_fd_io__top_gpiov2`) is simulated on its layout, because the kit's tables fit a
netlist with layout capacitance and its schematic carries none. `python -m padmodels.extraction` makes that
netlist from the kit's GDS in about 50 s (47 to 56 s in the extractions of 2026-12-24) and keeps it under
`build/extraction/`, keyed by the content of the GDS, Magic's rc and tech files, netgen's set-up, the
schematic, the model files, the extraction's own sources, the versions of Magic, KLayout and netgen and the kit
data file's `[extraction]` table. A second call with the same inputs takes the cache, but only when every file
of the entry matches the SHA-256 digest that its record (`differences.json`) holds. An entry with a changed or
missing file is extracted again, with a message that names the file, and a record that cannot be read (cut
short, or without its `summary`) stops the command with one line that names it.

| Step | Tool | What it does |
|---|---|---|
| Cut | KLayout (`extraction/cut.py`) | takes the cell's tree out of the 113 MB library GDS, flattens it and keeps only the top cell's pin labels |
| Extract | Magic (`extraction/extract.tcl`) | reads the flat GDS in the vendor layer style and extracts devices and capacitance, without wire resistance, into a netlist to simulate and one for netgen; a second pass with every label made unique shows the ports that the cell draws in pieces |
| Compare | Python and netgen | flattens the layout and the schematic, joins the metal and local-interconnect jumpers of both, runs netgen with the kit's set-up on the two, and holds every difference to the kit data file's list of layout facts |
| Prepare | Python | writes the schematic's port order, renames inner nodes, leaves out zero capacitors, holds metal that touches no device by 1 GOhm and gives the two input-path ESD clamps the ordinary 5 V transistor at the schematic's size |

Read hierarchically, Magic took the diffusion of a subcell without the n-well that its parent draws, so 352
pull-up PMOS had the substrate as bulk and VDDIO, VSSIO and VSSA came out merged into VSSD. The flattening
step removes that, and the kit's own Magic views extract the same way. Once the cell is flat, subcell labels
would give unrelated nets one name, so they are dropped. Magic's resistance extraction crashed on this
cell, so wires are single nodes.

netgen matches the joined netlists uniquely, 967 devices and 519 nets on each side after its series and
parallel merging. Every other difference is a listed fact with its count, and a new one, or another count,
fails the extraction with the list of what was found (`differences.found.json`). The facts are given in
`reports/kit_findings_sky130.md` (run `kit findings sky130 2026-12-23`). The main ones are these:

- Magic reads the flanged gate of the two input-path ESD clamps 5.57 um wide against the schematic's
  5.4 um. The kit's netgen set-up (section on the MOS ESD transistors) allows 7% for this reading, and the
  prepared netlist takes 5.4 um.
- 199 layout jumpers and 187 schematic jumpers have sizes that do not pair, 12 layout and 2 schematic
  jumpers have both ends on one net, and 8 poly slivers of 0.085 um appear in the layout only.
- VDDIO, VSSIO and VSSA are each drawn as two pieces that only the pad ring joins. The netlist joins them by
  name, as the ring does.

The prepared netlist holds 2,068 devices and 11,095 capacitors (576 fF of wiring on PAD). Magic also wrote
7,521 capacitors of zero value, which are left out, and 150 nodes touch only capacitors. Those nodes made
the DC matrix singular ("singular matrix: check node"), so each is held by 1 GOhm to ground. They carry
0.40 fF in all.

The kit's PAD tables are indexed by the total load. `kit.load_index` fits each table's index as an offset
plus one geometric external series (0.01 to 550 pF, ratio 6.17) and fails on any other index. Every timing
table sits at the pin's own capacitance (1.1172 pF at tt, 1.1630 pF at ss, 1.0478 pF at ff) and every
internal-power table at the external load alone, except eight DM=100 tables at ss that sit 5.1 fF lower and
are listed in the kit data file. The sky130 grid is the external series, and the kit's tables are read at
the external load plus each table's own offset.

### Kit gap

`python -m padmodels.studies.sky130_netlist` (run `kit gap 2026-12-23`, in `reports/sky130_netlist.md`) ran
the OUT to PAD arc at DM=110, SLOW=0 and 0.26 ns on both netlists with KLU. At 5 pF of external load the
extracted netlist lies within 8.7% of the kit at tt and within 7.9% at ss, and 14.4% to 21.0% slow at ff,
while the schematic is 19% to 44% fast at every corner. The PAD capacitance with the driver off is 1.99 pF
on the extracted netlist and 0.61 pF on the schematic at tt, against the kit's 1.117 pF.

### Solver, sessions and the CI smoke

`python -m padmodels.studies.sky130_costs` (run `sky130 costs 2026-12-23`, in `reports/sky130_costs.md`) timed
each kind of point at tt, ss and ff on both netlists, with ngspice's default solver and with KLU, in one shared
session and in one process a point. Six arms ran at once on this 8-core machine and each arm ran once, so the
seconds carry the slowing of a shared machine. The accepted time points, which do not depend on the load of the
machine, are in the report. On the extracted netlist (OUT to PAD at 0.26 ns, receive point at 1500 ns):

| Point | tt, KLU | tt, default | ss, KLU | ss, default | ff, KLU | ff, default |
|---|---|---|---|---|---|---|
| Netlist load | 11.1 s | 9.5 s | 9.2 s | 9.2 s | 9.7 s | 10.0 s |
| Operating point | 2.0 s | 119.5 s | 2.4 s | 10.5 s | 1.7 s | 5.0 s |
| 2.345 pF | 50.5 s | 127.6 s | 53.7 s | 127.9 s | 55.7 s | 96.8 s |
| 14.46 pF | 86.6 s | 172.7 s | 84.7 s | 204.5 s | 85.8 s | 188.3 s |
| 89.19 pF | 250.7 s | 629.7 s | 249.3 s | 630.3 s | 259.1 s | 554.7 s |
| 550 pF | 1,144 s | | 1,162 s | | 1,208 s | |
| Receive, print step 1.5 ns | 149.5 s | 425.5 s | 136.8 s | 425.0 s | 164.3 s | 373.2 s |

The sky130 decks take KLU (`options = "klu"` in the kit data file). It runs the transients 1.7 to 3.1 times
faster than the default solver, and its operating point converges in about 2 s at every corner, where the
default solver at tt fails gmin and source stepping and needs 120 s. The netlist loads in 9 to
13 s, against the 60 s that the earlier scratch study measured on its own extraction. The points are cheaper than F13 feared, but a transient's cost follows its time points, because the
benches' 20 ps print step caps ngspice's time step: 1,086 time points cost 50 s at 2.345 pF and 40,086 cost
1,144 s at 550 pF. At that step the receive point at 1500 ns ran past the 30-minute hang guard at tt and was
ended. With a print step of a thousandth of its ramp (1.5 ns) it took 5,069 time points and 150 s, but its
delays and slews then moved by up to 1.76 ns between two runs of the same deck (ff, shared session against one
process), so that step is too coarse for the receiver's fast output edge.

Sessions hold 16 points below 15 pF and 4 from 15 pF up (`[sessions]` in the kit data file). A session saves a
load of 9 to 13 s a point, a fifth of a 2.345 pF point and under a twentieth of an 89 pF point, and the hang
guard counts from the last point's marker, so a long session is never cut. With KLU every drive point gave the
same delays and slews in a shared session as in one process a point, at all three corners.

The chosen options were held to the rule of 0.5 ps or 0.1% against the default solver. At ss they agree
(largest difference 0.25 ps). At tt and ff the falling edge does not: the fall delay differs by up to 23.7 ps
(at 89.19 pF) and 0.43% (at 2.345 pF) at tt and by 0.19% at ff, and the fall transition by 1.7% and 0.58%. Tightening `reltol` to
1e-4 and 1e-5 left the two solvers apart (ff, 2.345 pF: fall delay 2.4595 ns with KLU and 2.4548 ns with the
default solver at 1e-4). The cause is one net of the extracted GPIO, four jumper-joined nodes on
diode-connected PMOS from VDDIO (x1.n74), which has no DC path but leakage. Its operating point is not fixed
within ngspice's current tolerance: KLU puts it at 3.305 V at tt and 5.507 V at ff,
above every supply, and the default solver at 2.905 V and 5.432 V. The AMUXBUS ports, held by 1 GOhm, move the same way at tt. This stands
on `signoff/pending` with its figures.

A `.nodeset` seed from one converged operating point (`padmodels.seed`) holds the seeded operating point within
ngspice's tolerance at ss (0.78 of it) and ff (0.10), and misses at tt on the same net, by 2.27 times the
tolerance with KLU. Since KLU's own operating point takes 2 s, no sky130 deck is seeded, and the miss is a
listed test case and a row of `signoff/pending`.

A first pass of the kit's delay grids (48 tables, 2,562 points and 1,908 first-round refinement probes at tt)
comes to 281 to 298 core-hours per corner with that scaled receive step, and 636 to 688 at the benches' 20 ps
step, against the budget of 32 (4 hours on 8 cores). The 550 pF column of the PAD tables takes 165 to 176 of
those hours, because of its 40,086 time points. A print step set by each point's own transition is the lever,
and the tables step must choose and check it. This stands on `signoff/pending`.

`python -m padmodels.studies.smoke` runs the CI smoke, which `tests/test_sky130_kit.py` calls from the README's
test command: the extraction (from its cache if its inputs are unchanged), an operating-point session and one
OUT to PAD transient at tt and 5 pF on the extracted netlist with KLU. The test holds the four delays and
transitions to `tests/cases/sky130_smoke/tt.toml` within 0.5 ps or 0.1%, together with the SHA-256 of the
prepared netlist, the options and the ngspice version, and asserts that a second extraction call takes the
cache. From an empty build folder, as in CI, it took 98 s on this machine (31 s of extraction, 12 s for the
operating-point session and 43 s for the transient), 2.7% of the 60-minute CI budget.

### Arc discovery

`padmodels discover -j N` finds the GPIO's arcs on the extracted netlist with KLU and writes
`reports/sky130_gpio_arcs.md` and the data file `src/padmodels/kits/sky130_arcs.toml`, which names its generator
and run. Its records stay under `build/discovery/`, and every operating point and transient is cached there as
any other point.

1. The truth table takes 4,096 states of OUT, OE_N, DM[2:0], SLOW, VTRIP_SEL, IB_MODE_SEL, INP_DIS and HLD_OVR,
   with every static pin at the level that the kit data file gives and cites, and four operating points a
   state (the pad under 100 kOhm to each rail, then forced to each rail while IN and IN_H are read), 128 a
   session.
2. Four families of candidate arcs are screened at the middle of the kit grid of their pin pair (index
   (n-1)/2 of each axis, the PAD load from the kit's external series): OUT to PAD over OE_N and the mode
   pins, OE_N to PAD with OUT as the selector of the pad edge, and PAD to IN and IN_H with the driver off.
   Pins that change the family's rows are relevant at once; each other pin is flipped alone from every
   existing state of the row pins and is relevant where a delay or transition moves by more than half the
   arc bound. A bench whose output has not settled runs again in a longer window (a count of two windows);
   the first window of a driven pad is ten time constants of the pad's resistance, read from the truth
   table's probes, into its load and its own 2 pF.
3. The receive trip points come from a slow ramp of the pad (10 us each way, steps of at most 10 ns), one
   ramp a state of the receive arcs and of each of them with one screened pin flipped. ngspice's DC sweep
   does not serve on this netlist: it takes every value by dynamic gmin stepping, afresh, and loses the
   receiver's hysteresis (at DM=110, tt, a DC sweep read 1.25 V both ways where the ramp reads 1.861 V
   rising and 1.268 V falling). A second ramp of twice the length at one state checks the lag.
4. A hold bench steps HLD_H_N, HLD_OVR, OUT and DM[1] through the phases of the kit's Verilog model and
   reads the pad under 100 kOhm to ground at the end of each.
5. The mode pins that change IN or IN_H with the pad forced (DM and INP_DIS) become arcs from the truth
   table alone; they are not screened by transient.

The run `discovery 2026-12-23` (8 workers; truth table at tt and ss, screen at tt; no discovery at ff) gave:

- The truth tables of tt and ss are the same in every state. OE_N=1, DM=000 and DM=001 read Z; DM=010, 011,
  110 and 111 follow OUT; DM=100 drives 0 only and DM=101 drives 1 only. IN and IN_H follow the forced pad
  when DM is not 000 and INP_DIS is 0.
- Relevant by transient: SLOW and VTRIP_SEL for OUT to PAD and OE_N to PAD (SLOW moves a fall transition by
  up to 2.17 ns), IB_MODE_SEL and VTRIP_SEL for PAD to IN and IN_H (up to 7.5 ns). 156 conditional arcs, 150
  of them with a kit twin whose `when` holds; no kit delay arc goes unmatched. 13 flips and states were left
  undecided because their probe failed (two OUT to PAD points hung past the guard at DM=011, the rest of PAD
  to IN_H stopped on "Timestep too small" or an ngspice exit), and the hold bench hung past the guard; each
  stands in `signoff/pending` with its message.
- Trip points at tt: 1.860 V rising and 1.268 V falling in the CMOS mode, 1.356 V and 1.140 V with VTRIP_SEL=1,
  1.071 V and 0.789 V with IB_MODE_SEL=1; a ramp of twice the length moved them by 1.4 mV.
- At the probe point the OUT to PAD figures lie within 0.78 to 1.17 of the kit's tables of the same state.
- The tables step would simulate 62 distinct measurements: 3,353 grid points and 393 core-hours at tt, 3,843
  and 407 at ss, against 32 (4 hours on 8 cores); the PAD tables' 550 pF column carries 219 and 223 of them.

The CI smoke (`tests/test_sky130_discovery.py`) runs part of the truth table at tt (ten states: each drive
mode of 000, 100, 101 and 110 with OUT low and high, the driver off and the input buffer off) and holds every
reading to the committed functions, and runs the SLOW split at the probe point: at DM=110 with every other pin
held, SLOW must come out relevant, its two states must not share a measurement and SLOW=1 must be slower in all
four figures (finding F8). `tests/test_gpio_report.py` builds a default arc from the two discovered DM=110
arcs in both orders and checks that it takes the SLOW=1 tables, and checks that every discovered arc stands in
`signoff/pending`.

## Results of this step

The CI sample is sg13g2_IOPadOut4mA, Out16mA, TriOut4mA and InOut30mA at typ, slow and fast. It was first
written on the kit's grids in the run `run 2026-12-22 CI sample three-state`, and the samples committed under
`models/lib/` were then rebuilt on the refined index in the run `run 2026-12-22 CI sample refined`, which
took all of its 2,361 points from the cache of `padmodels refine`. They were last rebuilt in the run
`run 2026-12-23 CI sample`, again from the cache, which added the voltage groups of each corner,
`max_capacitance`, `max_transition` and the per-corner header comments and left every table as it was. The
truth tables gave the same arcs at every corner.

| Pad | `function` | `three_state` | Arcs and senses |
|---|---|---|---|
| Out4mA, Out16mA | pad = `c2p` | | `c2p` to `pad` combinational `positive_unate` |
| TriOut4mA | pad = `c2p` | `!c2p_en` | as above; `c2p_en` to `pad` `three_state_enable` `positive_unate` and `three_state_disable` `negative_unate` |
| InOut30mA | pad = `c2p`, `p2c` = `pad` | `!c2p_en` | as TriOut4mA; `pad` to `p2c` combinational `positive_unate` |

`signoff run signoff/sg13g2_io.toml` on that sample (run `signoff three-state 2026-12-22`) ended with SIGNOFF
OPEN: every check passed (liberty, arcs, spec, rebuilt and both faults) except the logic items of the two
Z pads, which stand on `signoff/pending` as `tool:` rows with the truth table standing in. Its `arcs` check
compared 135 entries, among them the enable arcs of TriOut4mA, within 5% or 2 ps of its own ngspice runs.
The direct runs of the same run gave a worst `bound_ratio` of 0.074 on TriOut4mA and 0.506 on InOut30mA
(at fast), and every capacitance within 0.01% of the table, since they then ran the same charge bench afresh.
They now compare the capacitance with a second method (see "Capacitance against a second method").
Those direct runs sampled three intervals of each axis. On the refined libraries, with one point in every
cell, `signoff run` (run `signoff refined 2026-12-22`) ended with the same verdict, `rebuilt` passing on the
rebuilt samples, and the direct runs gave a worst `bound_ratio` of 0.174 on TriOut4mA (a disable
`rise_transition` at fast) and 0.898 on InOut30mA. That worst point is the receive `cell_rise` at typ at
1.6 ns and 0.224 pF, one third of the slew interval from 1.2 to 2.4 ns, which refinement left whole because
its probe at 1.92 ns missed by 0.491 of the bound, just under half. The error of a cell with a knee near the
low end of its slew interval is larger at one third of the interval than at 0.6, so a cell that passes its
probe can miss the direct runs' point by up to about twice as much. tests/test_refine.py holds that case as
a listed miss.

The disable delay of TriOut4mA at typ was compared with an independently written simulation
(tests/test_disable_crosscheck.py, its own deck with a `pwl` enable, 5 ps steps and the crossings found in
Python). At 0.33 ns and 4 pF it gave 0.83745 ns (0 to Z) and 0.85855 ns (1 to Z) against the table's
0.83831 ns and 0.85866 ns, and at 2.5 ns 1.01693 ns and 1.11343 ns against 1.01819 ns and 1.11407 ns. Its
disable transitions agree within 1.7 ps. At 0.33 ns the two edges lie only 21 ps apart, which is under twice
the test's 2% bound, so that point could not show a swapped edge; the test lists it as a miss and the 2.5 ns
point, 96 ps apart, shows it.

The kit comparison of the refined libraries (run `kit comparison 2026-12-23`, in
`reports/kit_comparison.md`) gives medians per pad, class and corner of 2.1% to 13.9%, as it did on the kit's
grids, and the worst is the
disable delay of TriOut4mA at fast. Every signed median is negative, so the kit's tables are slower than the
project's runs in all 48 groups (`reports/kit_findings_sg13g2.md`). The receive delays of InOut30mA have a
median error of 4.6% to 4.7% although the kit's rise table is flat across the input slew. The receiver trips
well below half of the swing, so the project's rise delay falls to -789 ps at 3.5 ns at typ.

The planted fault `enable_polarity_inverted` writes the `three_state` condition of TriOut4mA from the driven
states instead of the Z states. In the same run the truth-table row `truth_table_triout4ma` caught it (4
mismatched states). The fault `driver_length_doubled` was caught by `kit_worst_median` (80.4%).

The other six signal pads were characterised at typ in the run `signal pads 2026-12-22`
(`reports/signal_pads.md`). None was refused.

One thing about the models needs your attention in STA. OpenSTA adds the pad pin's own capacitance (0.10 to
0.25 pF) to the net load, while the tables are indexed by the external load, as the kit's tables and
`signoff`'s arcs check are. In the pad ring that reads the enable paths at 1 pF up to 4.6% slow (see "Timed
paths of the pad ring"). It stands on `signoff/pending` (padmodels:design:three_state_self_load).

CI on a clean clone of commit 5ace5dc (`.ci/run` with an empty HOME) took 455 s on this 8-core machine: 662
tests and 1 listed miss in 63 s, 1954 ngspice points of the CI sample, and the whole `signoff` run with both
faults. On the refined index, clean clones with an empty HOME and `CI=true` took 656 s with the default
workers (commit 3258b7f: 733 tests and 3 listed misses in 72 s, 2,353 ngspice points of the CI sample and 8
from the cache, and the whole `signoff` run with both faults), 1,288 s with `PADMODELS_JOBS=2` (commit
395d10a), which holds the characterisation to two workers while `signoff` and its benches use every core,
and 1,706 s with the whole run held to two cores by `taskset -c 0,1` (commit f835f33).

With the two-run, hang-guard and Liberty-limit tests added and the direct runs held to the one core that
`signoff` gives each bench, a clean clone of commit 7eaaf41 took 911 s with the default workers (978 tests and
3 listed misses in 163 s, and 323 s for `signoff`'s spec group) and 1,662 s held to two cores by
`taskset -c 0,1`.

With the pad ring and its timed paths added, a clean clone of commit d7f789d with an empty HOME and `CI=true`
took 1,443 s on this 8-core machine (1,350 tests and 4 listed misses in 472 s, and 396 s for `signoff`'s spec
group, the `timed_paths` bench among its benches) and 2,524 s held to two cores by `taskset -c 0,1`.

With the sky130 discovery tests and the second capacitance method added, a clean clone of commit 98a6143 took
4,210 s held to two cores by `taskset -c 0,1` with `PADMODELS_JOBS=2`: 1,772 tests and 4 listed misses in 924 s,
about 1,490 s for the CI sample and about 1,860 s for `signoff`, whose spec group took 1,552 s. That is over the
60 minutes that CI must keep to on two cores, so it stands on `signoff/pending` as `padmodels:ci:two_core_time`.
The largest parts are the direct runs of InOut30mA (482 to 715 s a corner, at one third of every interval of
its refined grids) and the sky130 tests on the extracted netlist (the SLOW split, the smoke, part of the truth
table and the seeded operating point took about 350 s in a run of the tests of the same commit held to four
cores). After that run the capacitance benches' steps
were held for 100 ns instead of 200 ns and the locating ramp was stepped at 50 ps instead of 20 ps.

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

`python -m padmodels.studies.smoke --sessions` (run `session sharing 2026-12-24`, in
`reports/session_sharing.md`) ran three OUT to PAD points of the sky130 GPIO's schematic (0.26 ns input
slew, 1, 2.5 and 5 pF) on one core in one ngspice session and then in one process per point, with ngspice's
default solver (the study passes no options, not the KLU of the sky130 decks). They took 86.0 s against 99.0 s (ratio 1.15), which puts each extra model load at about
6.5 s, and gave the same delays and slews to the 10 digits that ngspice prints. The machine was running other
simulations on its other cores at the time, so the absolute times are longer than on an idle machine. Earlier
runs of the same command (run `session sharing 2026-12-22` and two before it) gave ratios of 1.25, 1.16 and
1.37.
