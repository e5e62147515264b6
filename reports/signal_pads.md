# The other signal pads at typ

The six signal pads of the kit data file outside the CI sample were characterised at typ in the run `signal pads 2026-12-22` with `PADMODELS_RUN="signal pads 2026-12-22" padmodels run -j 6 --build build/signal --pad sg13g2_IOPadIn --pad sg13g2_IOPadOut30mA --pad sg13g2_IOPadTriOut16mA --pad sg13g2_IOPadTriOut30mA --pad sg13g2_IOPadInOut4mA --pad sg13g2_IOPadInOut16mA --corner typ`, and their libraries were compared with the kit's typ library by `padmodels compare --corner typ --lib 'build/signal/lib/{corner}/*.lib'`. No pad was refused. The libraries are not committed and `signoff` was not run on them; slow and fast were not run.

| Pad | Arcs and senses | Points | Seconds | Kit comparison, median per class |
|---|---|---|---|---|
| sg13g2_IOPadIn | `pad` to `p2c` `positive_unate` | 61 | 13.5 | receive delay 4.5%, slew 5.6% |
| sg13g2_IOPadOut30mA | `c2p` to `pad` `positive_unate` | 59 | 48.9 | combinational delay 7.3%, slew 3.3% |
| sg13g2_IOPadTriOut16mA | `c2p` to `pad` `positive_unate`; `c2p_en` enable `positive_unate`, disable `negative_unate` | 233 | 96.6 | combinational 9.8%, 5.2%; enable 11.7%, 3.9%; disable delay 10.1% |
| sg13g2_IOPadTriOut30mA | as TriOut16mA | 233 | 101.9 | combinational 9.5%, 4.8%; enable 11.4%, 3.8%; disable delay 8.5% |
| sg13g2_IOPadInOut4mA | as TriOut16mA; `pad` to `p2c` `positive_unate` | 303 | 161.7 | combinational 7.0%, 3.2%; enable 10.8%, 3.2%; disable delay 11.9%; receive 4.7%, 5.2% |
| sg13g2_IOPadInOut16mA | as InOut4mA | 303 | 195.0 | combinational 8.8%, 5.3%; enable 10.7%, 3.9%; disable delay 8.8%; receive 4.6%, 5.2% |

The run simulated 1188 ngspice points on 6 workers; the seconds are wall time per pad with the pads run at once. The worst median is 11.9% (InOut4mA disable delay). Every truth table gave `three_state` `!c2p_en` on the three-state pads, and on the bidirectional pads it showed `c2p` reaching `p2c` only through the driven pad, for which no arc is written.
