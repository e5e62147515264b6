# Kit comparison

Written by `padmodels compare --corner typ --corner slow --corner fast` (kit comparison 2026-12-23). Each entry is the relative error of a written table against the kit's table of the same pins, kind and `when`, interpolated at the written grid point. The entries and histograms are in the files named below. A kit transition table that equals the delay table of its arc entry for entry is a copy, not a measured transition, and has no twin. The kit's disable transitions of the three-state pads are such copies, so the written disable transitions are compared with nothing, and the command prints each copy. The medians per pad, arc class and corner below are the figures that the sign-off bench gates.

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

Files: `kit_errors.kit-comparison-2026-12-23.csv`, `kit_errors.kit-comparison-2026-12-23.fast.combinational_delay.png`, `kit_errors.kit-comparison-2026-12-23.fast.combinational_slew.png`, `kit_errors.kit-comparison-2026-12-23.fast.disable_delay.png`, `kit_errors.kit-comparison-2026-12-23.fast.enable_delay.png`, `kit_errors.kit-comparison-2026-12-23.fast.enable_slew.png`, `kit_errors.kit-comparison-2026-12-23.fast.receive_delay.png`, `kit_errors.kit-comparison-2026-12-23.fast.receive_slew.png`, `kit_errors.kit-comparison-2026-12-23.slow.combinational_delay.png`, `kit_errors.kit-comparison-2026-12-23.slow.combinational_slew.png`, `kit_errors.kit-comparison-2026-12-23.slow.disable_delay.png`, `kit_errors.kit-comparison-2026-12-23.slow.enable_delay.png`, `kit_errors.kit-comparison-2026-12-23.slow.enable_slew.png`, `kit_errors.kit-comparison-2026-12-23.slow.receive_delay.png`, `kit_errors.kit-comparison-2026-12-23.slow.receive_slew.png`, `kit_errors.kit-comparison-2026-12-23.typ.combinational_delay.png`, `kit_errors.kit-comparison-2026-12-23.typ.combinational_slew.png`, `kit_errors.kit-comparison-2026-12-23.typ.disable_delay.png`, `kit_errors.kit-comparison-2026-12-23.typ.enable_delay.png`, `kit_errors.kit-comparison-2026-12-23.typ.enable_slew.png`, `kit_errors.kit-comparison-2026-12-23.typ.receive_delay.png`, `kit_errors.kit-comparison-2026-12-23.typ.receive_slew.png`.

## Medians per table

These medians split each arc class into its tables, so the rise and fall of an arc stand apart. They are reported and printed, but not gated. When one table of a class is close to the kit and the other is not, the class median falls between the two and can sit far below the worse table's median.

| Corner | Pad | Arc | Table | Entries | Median of abs error | Signed median |
|---|---|---|---|---|---|---|
| fast | sg13g2_IOPadInOut30mA | c2p->pad combinational | cell_rise | 42 | 7.76% | -7.76% |
| fast | sg13g2_IOPadInOut30mA | c2p->pad combinational | cell_fall | 42 | 9.80% | -9.80% |
| fast | sg13g2_IOPadInOut30mA | c2p->pad combinational | rise_transition | 42 | 5.86% | -5.86% |
| fast | sg13g2_IOPadInOut30mA | c2p->pad combinational | fall_transition | 42 | 5.05% | -5.05% |
| fast | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_disable | cell_rise | 42 | 10.67% | -10.67% |
| fast | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_disable | cell_fall | 42 | 4.29% | -4.29% |
| fast | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_enable | cell_rise | 42 | 8.09% | -8.09% |
| fast | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_enable | cell_fall | 42 | 13.21% | -13.21% |
| fast | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_enable | rise_transition | 42 | 3.03% | -3.03% |
| fast | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_enable | fall_transition | 42 | 6.00% | -6.00% |
| fast | sg13g2_IOPadInOut30mA | pad->p2c combinational | cell_rise | 100 | 171.18% | -171.18% |
| fast | sg13g2_IOPadInOut30mA | pad->p2c combinational | cell_fall | 100 | 0.61% | -0.61% |
| fast | sg13g2_IOPadInOut30mA | pad->p2c combinational | rise_transition | 100 | 4.27% | -4.27% |
| fast | sg13g2_IOPadInOut30mA | pad->p2c combinational | fall_transition | 100 | 5.30% | -5.30% |
| fast | sg13g2_IOPadOut16mA | c2p->pad combinational | cell_rise | 42 | 6.23% | -6.23% |
| fast | sg13g2_IOPadOut16mA | c2p->pad combinational | cell_fall | 42 | 9.39% | -9.39% |
| fast | sg13g2_IOPadOut16mA | c2p->pad combinational | rise_transition | 42 | 3.94% | -3.94% |
| fast | sg13g2_IOPadOut16mA | c2p->pad combinational | fall_transition | 42 | 3.18% | -3.18% |
| fast | sg13g2_IOPadOut4mA | c2p->pad combinational | cell_rise | 42 | 5.53% | -5.53% |
| fast | sg13g2_IOPadOut4mA | c2p->pad combinational | cell_fall | 42 | 8.01% | -8.01% |
| fast | sg13g2_IOPadOut4mA | c2p->pad combinational | rise_transition | 42 | 2.77% | -2.77% |
| fast | sg13g2_IOPadOut4mA | c2p->pad combinational | fall_transition | 42 | 2.70% | -2.70% |
| fast | sg13g2_IOPadTriOut4mA | c2p->pad combinational | cell_rise | 42 | 7.03% | -7.03% |
| fast | sg13g2_IOPadTriOut4mA | c2p->pad combinational | cell_fall | 42 | 7.88% | -7.88% |
| fast | sg13g2_IOPadTriOut4mA | c2p->pad combinational | rise_transition | 42 | 2.77% | -2.77% |
| fast | sg13g2_IOPadTriOut4mA | c2p->pad combinational | fall_transition | 42 | 2.71% | -2.71% |
| fast | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_disable | cell_rise | 42 | 18.36% | -18.36% |
| fast | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_disable | cell_fall | 42 | 11.12% | -11.12% |
| fast | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_enable | cell_rise | 42 | 8.97% | -8.97% |
| fast | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_enable | cell_fall | 42 | 14.34% | -14.34% |
| fast | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_enable | rise_transition | 42 | 2.76% | -2.76% |
| fast | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_enable | fall_transition | 42 | 2.63% | -2.63% |
| slow | sg13g2_IOPadInOut30mA | c2p->pad combinational | cell_rise | 42 | 8.28% | -8.28% |
| slow | sg13g2_IOPadInOut30mA | c2p->pad combinational | cell_fall | 42 | 8.58% | -8.58% |
| slow | sg13g2_IOPadInOut30mA | c2p->pad combinational | rise_transition | 42 | 5.77% | -5.77% |
| slow | sg13g2_IOPadInOut30mA | c2p->pad combinational | fall_transition | 42 | 3.56% | -3.56% |
| slow | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_disable | cell_rise | 42 | 10.79% | -10.79% |
| slow | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_disable | cell_fall | 42 | 4.57% | -4.57% |
| slow | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_enable | cell_rise | 42 | 8.28% | -8.28% |
| slow | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_enable | cell_fall | 42 | 9.82% | -9.82% |
| slow | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_enable | rise_transition | 42 | 5.49% | -5.49% |
| slow | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_enable | fall_transition | 42 | 9.04% | -9.04% |
| slow | sg13g2_IOPadInOut30mA | pad->p2c combinational | cell_rise | 231 | 60.59% | -60.59% |
| slow | sg13g2_IOPadInOut30mA | pad->p2c combinational | cell_fall | 231 | 1.99% | -1.99% |
| slow | sg13g2_IOPadInOut30mA | pad->p2c combinational | rise_transition | 231 | 3.96% | -3.96% |
| slow | sg13g2_IOPadInOut30mA | pad->p2c combinational | fall_transition | 231 | 5.30% | -5.30% |
| slow | sg13g2_IOPadOut16mA | c2p->pad combinational | cell_rise | 42 | 7.22% | -7.22% |
| slow | sg13g2_IOPadOut16mA | c2p->pad combinational | cell_fall | 42 | 9.06% | -9.06% |
| slow | sg13g2_IOPadOut16mA | c2p->pad combinational | rise_transition | 42 | 2.67% | -2.67% |
| slow | sg13g2_IOPadOut16mA | c2p->pad combinational | fall_transition | 42 | 2.32% | -2.32% |
| slow | sg13g2_IOPadOut4mA | c2p->pad combinational | cell_rise | 42 | 6.66% | -6.66% |
| slow | sg13g2_IOPadOut4mA | c2p->pad combinational | cell_fall | 42 | 8.54% | -8.54% |
| slow | sg13g2_IOPadOut4mA | c2p->pad combinational | rise_transition | 42 | 2.09% | -2.09% |
| slow | sg13g2_IOPadOut4mA | c2p->pad combinational | fall_transition | 42 | 2.20% | -2.20% |
| slow | sg13g2_IOPadTriOut4mA | c2p->pad combinational | cell_rise | 42 | 7.44% | -7.44% |
| slow | sg13g2_IOPadTriOut4mA | c2p->pad combinational | cell_fall | 42 | 8.36% | -8.36% |
| slow | sg13g2_IOPadTriOut4mA | c2p->pad combinational | rise_transition | 42 | 2.09% | -2.09% |
| slow | sg13g2_IOPadTriOut4mA | c2p->pad combinational | fall_transition | 42 | 2.22% | -2.22% |
| slow | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_disable | cell_rise | 42 | 17.13% | -17.13% |
| slow | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_disable | cell_fall | 42 | 10.20% | -10.20% |
| slow | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_enable | cell_rise | 42 | 8.82% | -8.82% |
| slow | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_enable | cell_fall | 42 | 9.89% | -9.89% |
| slow | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_enable | rise_transition | 42 | 2.08% | -2.08% |
| slow | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_enable | fall_transition | 42 | 2.20% | -2.20% |
| typ | sg13g2_IOPadInOut30mA | c2p->pad combinational | cell_rise | 42 | 7.80% | -7.80% |
| typ | sg13g2_IOPadInOut30mA | c2p->pad combinational | cell_fall | 42 | 9.10% | -9.10% |
| typ | sg13g2_IOPadInOut30mA | c2p->pad combinational | rise_transition | 42 | 5.93% | -5.93% |
| typ | sg13g2_IOPadInOut30mA | c2p->pad combinational | fall_transition | 42 | 4.13% | -4.13% |
| typ | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_disable | cell_rise | 42 | 10.80% | -10.80% |
| typ | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_disable | cell_fall | 42 | 3.85% | -3.85% |
| typ | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_enable | cell_rise | 42 | 8.53% | -8.53% |
| typ | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_enable | cell_fall | 42 | 11.65% | -11.65% |
| typ | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_enable | rise_transition | 42 | 2.41% | -2.41% |
| typ | sg13g2_IOPadInOut30mA | c2p_en->pad three_state_enable | fall_transition | 42 | 6.72% | -6.72% |
| typ | sg13g2_IOPadInOut30mA | pad->p2c combinational | cell_rise | 140 | 69.28% | -69.28% |
| typ | sg13g2_IOPadInOut30mA | pad->p2c combinational | cell_fall | 140 | 1.16% | -1.16% |
| typ | sg13g2_IOPadInOut30mA | pad->p2c combinational | rise_transition | 140 | 4.33% | -4.33% |
| typ | sg13g2_IOPadInOut30mA | pad->p2c combinational | fall_transition | 140 | 5.43% | -5.43% |
| typ | sg13g2_IOPadOut16mA | c2p->pad combinational | cell_rise | 42 | 6.34% | -6.34% |
| typ | sg13g2_IOPadOut16mA | c2p->pad combinational | cell_fall | 42 | 9.21% | -9.21% |
| typ | sg13g2_IOPadOut16mA | c2p->pad combinational | rise_transition | 42 | 3.23% | -3.23% |
| typ | sg13g2_IOPadOut16mA | c2p->pad combinational | fall_transition | 42 | 2.71% | -2.71% |
| typ | sg13g2_IOPadOut4mA | c2p->pad combinational | cell_rise | 42 | 5.71% | -5.71% |
| typ | sg13g2_IOPadOut4mA | c2p->pad combinational | cell_fall | 42 | 8.22% | -8.22% |
| typ | sg13g2_IOPadOut4mA | c2p->pad combinational | rise_transition | 42 | 2.39% | -2.39% |
| typ | sg13g2_IOPadOut4mA | c2p->pad combinational | fall_transition | 42 | 2.45% | -2.45% |
| typ | sg13g2_IOPadTriOut4mA | c2p->pad combinational | cell_rise | 42 | 6.96% | -6.96% |
| typ | sg13g2_IOPadTriOut4mA | c2p->pad combinational | cell_fall | 42 | 7.93% | -7.93% |
| typ | sg13g2_IOPadTriOut4mA | c2p->pad combinational | rise_transition | 42 | 2.39% | -2.39% |
| typ | sg13g2_IOPadTriOut4mA | c2p->pad combinational | fall_transition | 42 | 2.43% | -2.43% |
| typ | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_disable | cell_rise | 42 | 18.10% | -18.10% |
| typ | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_disable | cell_fall | 42 | 10.26% | -10.26% |
| typ | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_enable | cell_rise | 42 | 9.15% | -9.15% |
| typ | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_enable | cell_fall | 42 | 13.11% | -13.11% |
| typ | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_enable | rise_transition | 42 | 2.38% | -2.38% |
| typ | sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_enable | fall_transition | 42 | 2.39% | -2.39% |
