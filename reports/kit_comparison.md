# Kit comparison

Written by `padmodels compare --corner typ --corner slow --corner fast` (kit comparison refined 2026-12-22). Each entry is the relative error of a written table against the kit's table of the same pins, kind and `when`, interpolated at the written grid point. The entries and histograms are in the files named below. A kit transition table that equals the delay table of its arc entry for entry is a copy, not a measured transition, and has no twin. The kit's disable transitions of the three-state pads are such copies, so the written disable transitions are compared with nothing, and the command prints each copy.

| Corner | Pad | Arc class | Entries | Median of abs error | Signed median |
|---|---|---|---|---|---|
| fast | sg13g2_IOPadInOut30mA | combinational_delay | 84 | 8.84% | -8.84% |
| fast | sg13g2_IOPadInOut30mA | combinational_slew | 84 | 5.55% | -5.55% |
| fast | sg13g2_IOPadInOut30mA | disable_delay | 84 | 7.33% | -7.33% |
| fast | sg13g2_IOPadInOut30mA | enable_delay | 84 | 10.93% | -10.93% |
| fast | sg13g2_IOPadInOut30mA | enable_slew | 84 | 4.29% | -4.29% |
| fast | sg13g2_IOPadInOut30mA | receive_delay | 200 | 4.63% | -4.63% |
| fast | sg13g2_IOPadInOut30mA | receive_slew | 200 | 4.80% | -4.80% |
| fast | sg13g2_IOPadOut16mA | combinational_delay | 84 | 7.97% | -7.97% |
| fast | sg13g2_IOPadOut16mA | combinational_slew | 84 | 3.58% | -3.58% |
| fast | sg13g2_IOPadOut4mA | combinational_delay | 84 | 6.46% | -6.46% |
| fast | sg13g2_IOPadOut4mA | combinational_slew | 84 | 2.73% | -2.73% |
| fast | sg13g2_IOPadTriOut4mA | combinational_delay | 84 | 7.46% | -7.46% |
| fast | sg13g2_IOPadTriOut4mA | combinational_slew | 84 | 2.74% | -2.74% |
| fast | sg13g2_IOPadTriOut4mA | disable_delay | 84 | 13.93% | -13.93% |
| fast | sg13g2_IOPadTriOut4mA | enable_delay | 84 | 12.05% | -12.05% |
| fast | sg13g2_IOPadTriOut4mA | enable_slew | 84 | 2.69% | -2.69% |
| slow | sg13g2_IOPadInOut30mA | combinational_delay | 84 | 8.42% | -8.42% |
| slow | sg13g2_IOPadInOut30mA | combinational_slew | 84 | 3.96% | -3.96% |
| slow | sg13g2_IOPadInOut30mA | disable_delay | 84 | 7.71% | -7.71% |
| slow | sg13g2_IOPadInOut30mA | enable_delay | 84 | 9.22% | -9.22% |
| slow | sg13g2_IOPadInOut30mA | enable_slew | 84 | 6.68% | -6.68% |
| slow | sg13g2_IOPadInOut30mA | receive_delay | 462 | 4.58% | -4.58% |
| slow | sg13g2_IOPadInOut30mA | receive_slew | 462 | 5.02% | -5.02% |
| slow | sg13g2_IOPadOut16mA | combinational_delay | 84 | 8.20% | -8.20% |
| slow | sg13g2_IOPadOut16mA | combinational_slew | 84 | 2.46% | -2.46% |
| slow | sg13g2_IOPadOut4mA | combinational_delay | 84 | 7.65% | -7.65% |
| slow | sg13g2_IOPadOut4mA | combinational_slew | 84 | 2.12% | -2.12% |
| slow | sg13g2_IOPadTriOut4mA | combinational_delay | 84 | 7.98% | -7.98% |
| slow | sg13g2_IOPadTriOut4mA | combinational_slew | 84 | 2.16% | -2.16% |
| slow | sg13g2_IOPadTriOut4mA | disable_delay | 84 | 13.33% | -13.33% |
| slow | sg13g2_IOPadTriOut4mA | enable_delay | 84 | 9.33% | -9.33% |
| slow | sg13g2_IOPadTriOut4mA | enable_slew | 84 | 2.12% | -2.12% |
| typ | sg13g2_IOPadInOut30mA | combinational_delay | 84 | 8.43% | -8.43% |
| typ | sg13g2_IOPadInOut30mA | combinational_slew | 84 | 4.64% | -4.64% |
| typ | sg13g2_IOPadInOut30mA | disable_delay | 84 | 7.30% | -7.30% |
| typ | sg13g2_IOPadInOut30mA | enable_delay | 84 | 10.34% | -10.34% |
| typ | sg13g2_IOPadInOut30mA | enable_slew | 84 | 4.36% | -4.36% |
| typ | sg13g2_IOPadInOut30mA | receive_delay | 280 | 4.74% | -4.74% |
| typ | sg13g2_IOPadInOut30mA | receive_slew | 280 | 5.30% | -5.30% |
| typ | sg13g2_IOPadOut16mA | combinational_delay | 84 | 7.83% | -7.83% |
| typ | sg13g2_IOPadOut16mA | combinational_slew | 84 | 2.94% | -2.94% |
| typ | sg13g2_IOPadOut4mA | combinational_delay | 84 | 6.81% | -6.81% |
| typ | sg13g2_IOPadOut4mA | combinational_slew | 84 | 2.42% | -2.42% |
| typ | sg13g2_IOPadTriOut4mA | combinational_delay | 84 | 7.50% | -7.50% |
| typ | sg13g2_IOPadTriOut4mA | combinational_slew | 84 | 2.40% | -2.40% |
| typ | sg13g2_IOPadTriOut4mA | disable_delay | 84 | 13.46% | -13.46% |
| typ | sg13g2_IOPadTriOut4mA | enable_delay | 84 | 11.09% | -11.09% |
| typ | sg13g2_IOPadTriOut4mA | enable_slew | 84 | 2.38% | -2.38% |

The worst median is 13.93% (sg13g2_IOPadTriOut4mA, disable_delay, at fast).

Files: `kit_errors.kit-comparison-refined-2026-12-22.csv`, `kit_errors.kit-comparison-refined-2026-12-22.fast.combinational_delay.png`, `kit_errors.kit-comparison-refined-2026-12-22.fast.combinational_slew.png`, `kit_errors.kit-comparison-refined-2026-12-22.fast.disable_delay.png`, `kit_errors.kit-comparison-refined-2026-12-22.fast.enable_delay.png`, `kit_errors.kit-comparison-refined-2026-12-22.fast.enable_slew.png`, `kit_errors.kit-comparison-refined-2026-12-22.fast.receive_delay.png`, `kit_errors.kit-comparison-refined-2026-12-22.fast.receive_slew.png`, `kit_errors.kit-comparison-refined-2026-12-22.slow.combinational_delay.png`, `kit_errors.kit-comparison-refined-2026-12-22.slow.combinational_slew.png`, `kit_errors.kit-comparison-refined-2026-12-22.slow.disable_delay.png`, `kit_errors.kit-comparison-refined-2026-12-22.slow.enable_delay.png`, `kit_errors.kit-comparison-refined-2026-12-22.slow.enable_slew.png`, `kit_errors.kit-comparison-refined-2026-12-22.slow.receive_delay.png`, `kit_errors.kit-comparison-refined-2026-12-22.slow.receive_slew.png`, `kit_errors.kit-comparison-refined-2026-12-22.typ.combinational_delay.png`, `kit_errors.kit-comparison-refined-2026-12-22.typ.combinational_slew.png`, `kit_errors.kit-comparison-refined-2026-12-22.typ.disable_delay.png`, `kit_errors.kit-comparison-refined-2026-12-22.typ.enable_delay.png`, `kit_errors.kit-comparison-refined-2026-12-22.typ.enable_slew.png`, `kit_errors.kit-comparison-refined-2026-12-22.typ.receive_delay.png`, `kit_errors.kit-comparison-refined-2026-12-22.typ.receive_slew.png`.
