# What signoff leaves out on the three-state pads

This report holds the lines of `signoff run signoff/sg13g2_io.toml -v` in the run `signoff three-state 2026-12-22` (the CI sample of `run 2026-12-22 CI sample three-state`, four pads at typ, slow and fast) that say what the tool did not simulate, or compared only roughly, and the items that it failed for a reason of its own. Every other item of that run passed. The rows of `signoff/pending` that start with `tool:` cite this run, and the benches that stand in are in `signoff/sg13g2_io.toml`.

## Notes of the run

| Check | Note, as printed |
|---|---|
| liberty | arcs that the library leaves out: sg13g2_IOPadInOut30mA (c2p rise to p2c rise, c2p fall to p2c fall) |
| arcs | entry types that are not simulated: three_state_disable |
| arcs | not simulated, since no allowed input sequence shows them: sg13g2_IOPadInOut30mA capacitance/c2p_en, sg13g2_IOPadInOut30mA pad-p2c/fall, sg13g2_IOPadInOut30mA pad-p2c/rise, sg13g2_IOPadInOut30mA c2p_en-pad~pos/fall, sg13g2_IOPadInOut30mA c2p_en-pad~pos/rise |
| arcs | compared only roughly, so a tighter bound is the project's to prove: capacitance |

The c2p to p2c arc is left out on purpose. Its delay runs through the pad and depends on the board load, which no table index holds, so STA composes it from c2p to pad and pad to p2c.

| Left out by signoff | Stand-in spec rows |
|---|---|
| three_state_disable of TriOut4mA and InOut30mA | `direct_triout4ma_arcs`, `direct_inout30ma_arcs` |
| c2p_en to pad and pad to p2c of InOut30mA, and its c2p_en capacitance | `direct_inout30ma_arcs`, `direct_inout30ma_capacitance` |
| capacitance within 5% (signoff allows a factor of 1.35), and every pad capacitance | `direct_out4ma_capacitance`, `direct_out16ma_capacitance`, `direct_triout4ma_capacitance`, `direct_inout30ma_capacitance` |

## Logic items failed by the tool's pull

The logic check pulls the pad with its driver off through a conductance that it sizes from the vector time, and holds the pull for part of one vector. In the netlists of this run the pull at typ was 7.8e-5 S for 3.2 ns on TriOut4mA and 2.7e-5 S for 9.2 ns on InOut30mA. Against the pads' own 0.11 pF and 0.24 pF that is 2.3 and 1.05 time constants, so the pad does not reach 10% of the rail that the check asks for. Leakage is not the cause: the pad current with the driver off was below 0.01 uA from 0 V to the IO supply at every corner.

| Item | Pad under the pull to each rail |
|---|---|
| sg13g2_IOPadTriOut4mA/typ/liberty/pad | 3.110 V and 0.387 V after 4.05 ns |
| sg13g2_IOPadTriOut4mA/slow/liberty/pad | 2.967 V and 0.391 V after 8.48 ns |
| sg13g2_IOPadTriOut4mA/fast/liberty/pad | 3.304 V and 0.374 V after 2.76 ns |
| sg13g2_IOPadInOut30mA/typ/liberty/pad | 0.645 V and 2.340 V after 11.7 ns |
| sg13g2_IOPadInOut30mA/slow/liberty/pad | 0.441 V and 2.040 V after 19.5 ns |
| sg13g2_IOPadInOut30mA/fast/liberty/pad | 0.427 V and 2.509 V after 8.16 ns |

A run with `step_ns = 2000` in `[library]` lengthened the pull to 1.41 us at 1.76e-7 S and gave the same readings (3.117 V and 0.364 V, 0.644 V and 2.337 V at typ), so a longer vector does not help. The DC truth table with 100 kOhm probes (`truth_table_triout4ma`, `truth_table_inout30ma`) stands in.
