# Kit comparison

Written by `padmodels compare --corner typ --corner slow --corner fast` (kit comparison per-point stop 2026-12-22). Each entry is the relative error of a written table against the kit's table of the same pins, kind and `when`, interpolated at the written grid point. The entries and histograms are in the files named below.

| Corner | Pad | Arc class | Entries | Median of abs error | Signed median |
|---|---|---|---|---|---|
| fast | sg13g2_IOPadOut16mA | combinational_delay | 84 | 7.93% | -7.93% |
| fast | sg13g2_IOPadOut16mA | combinational_slew | 84 | 3.58% | -3.58% |
| fast | sg13g2_IOPadOut4mA | combinational_delay | 84 | 6.51% | -6.51% |
| fast | sg13g2_IOPadOut4mA | combinational_slew | 84 | 2.73% | -2.73% |
| slow | sg13g2_IOPadOut16mA | combinational_delay | 84 | 8.21% | -8.21% |
| slow | sg13g2_IOPadOut16mA | combinational_slew | 84 | 2.46% | -2.46% |
| slow | sg13g2_IOPadOut4mA | combinational_delay | 84 | 7.65% | -7.65% |
| slow | sg13g2_IOPadOut4mA | combinational_slew | 84 | 2.12% | -2.12% |
| typ | sg13g2_IOPadOut16mA | combinational_delay | 84 | 7.82% | -7.82% |
| typ | sg13g2_IOPadOut16mA | combinational_slew | 84 | 2.94% | -2.94% |
| typ | sg13g2_IOPadOut4mA | combinational_delay | 84 | 6.81% | -6.81% |
| typ | sg13g2_IOPadOut4mA | combinational_slew | 84 | 2.42% | -2.42% |

The worst median is 8.21% (sg13g2_IOPadOut16mA, combinational_delay, at slow).

Files: `kit_errors.kit-comparison-per-point-stop-2026-12-22.csv`, `kit_errors.kit-comparison-per-point-stop-2026-12-22.fast.combinational_delay.png`, `kit_errors.kit-comparison-per-point-stop-2026-12-22.fast.combinational_slew.png`, `kit_errors.kit-comparison-per-point-stop-2026-12-22.slow.combinational_delay.png`, `kit_errors.kit-comparison-per-point-stop-2026-12-22.slow.combinational_slew.png`, `kit_errors.kit-comparison-per-point-stop-2026-12-22.typ.combinational_delay.png`, `kit_errors.kit-comparison-per-point-stop-2026-12-22.typ.combinational_slew.png`.
