# sg13g2_io kit findings

These are inconsistencies of the kit's own Liberty files, found by code from the shipped files. Every cell of the three corner libraries below was read (sg13g2_IOPadAnalog, sg13g2_IOPadIOVdd, sg13g2_IOPadIOVss, sg13g2_IOPadIn, sg13g2_IOPadInOut16mA, sg13g2_IOPadInOut30mA, sg13g2_IOPadInOut4mA, sg13g2_IOPadOut16mA, sg13g2_IOPadOut30mA, sg13g2_IOPadOut4mA, sg13g2_IOPadTriOut16mA, sg13g2_IOPadTriOut30mA, sg13g2_IOPadTriOut4mA, sg13g2_IOPadVdd, sg13g2_IOPadVss). Delay and transition tables were checked for copies, index and monotonic steps, and power tables for their row and column counts only. Cell areas were compared with the macros of `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef`, whose SIZE lines are the only part of the LEF that was read. The 1p5V, 1p65V and 1p35V variants and the dummy library were not read. Lines are those of the Liberty text, and values are in the library's units (ns and pF).

The file is written by `padmodels findings --kit sg13g2 --written 'build/lib/{corner}/*.lib' --out reports/kit_findings_sg13g2.md`. The comparison in the last section uses the written libraries `build/lib/fast/sg13g2_IOPadInOut30mA.lib`, `build/lib/fast/sg13g2_IOPadOut16mA.lib`, `build/lib/fast/sg13g2_IOPadOut4mA.lib`, `build/lib/fast/sg13g2_IOPadTriOut4mA.lib`, `build/lib/slow/sg13g2_IOPadInOut30mA.lib`, `build/lib/slow/sg13g2_IOPadOut16mA.lib`, `build/lib/slow/sg13g2_IOPadOut4mA.lib`, `build/lib/slow/sg13g2_IOPadTriOut4mA.lib`, `build/lib/typ/sg13g2_IOPadInOut30mA.lib`, `build/lib/typ/sg13g2_IOPadOut16mA.lib`, `build/lib/typ/sg13g2_IOPadOut4mA.lib`, `build/lib/typ/sg13g2_IOPadTriOut4mA.lib`, made by `run 2026-12-22 CI sample refined` as their header comments state.

| Corner | Kit library |
|---|---|
| typ | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` |
| slow | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` |
| fast | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` |

## Tables copied from another table

Two delay or transition tables count as copies when every entry is equal.

15 findings, 15 of them the same in all 3 corners.

| Cell | Table or attribute | Corners | Numbers | File and line |
|---|---|---|---|---|
| sg13g2_IOPadInOut16mA | c2p_en->pad three_state_disable cell_rise equals rise_transition of the same arc (line 694) | typ, slow, fast | typ: 42 entries equal, 1.1263 to 1.37853 ns<br>slow: 42 entries equal, 2.00669 to 2.33343 ns<br>fast: 42 entries equal, 0.788371 to 0.980875 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 681<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 681<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 681 |
| sg13g2_IOPadInOut16mA | c2p_en->pad three_state_disable cell_fall equals fall_transition of the same arc (line 720) | typ, slow, fast | typ: 42 entries equal, 1.33973 to 1.67305 ns<br>slow: 42 entries equal, 2.58314 to 3.02038 ns<br>fast: 42 entries equal, 0.851468 to 1.11615 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 707<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 707<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 707 |
| sg13g2_IOPadInOut30mA | c2p_en->pad three_state_disable cell_rise equals rise_transition of the same arc (line 1390) | typ, slow, fast | typ: 42 entries equal, 1.31961 to 1.57073 ns<br>slow: 42 entries equal, 2.26155 to 2.59872 ns<br>fast: 42 entries equal, 0.950233 to 1.14295 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 1377<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 1377<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 1377 |
| sg13g2_IOPadInOut30mA | c2p_en->pad three_state_disable cell_fall equals fall_transition of the same arc (line 1416) | typ, slow, fast | typ: 42 entries equal, 1.91034 to 2.24674 ns<br>slow: 42 entries equal, 3.40017 to 3.84486 ns<br>fast: 42 entries equal, 1.27373 to 1.53675 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 1403<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 1403<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 1403 |
| sg13g2_IOPadInOut4mA | c2p_en->pad three_state_disable cell_rise equals rise_transition of the same arc (line 2086) | typ, slow, fast | typ: 42 entries equal, 0.932447 to 1.18617 ns<br>slow: 42 entries equal, 1.73402 to 2.07368 ns<br>fast: 42 entries equal, 0.630659 to 0.82573 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 2073<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 2073<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 2073 |
| sg13g2_IOPadInOut4mA | c2p_en->pad three_state_disable cell_fall equals fall_transition of the same arc (line 2112) | typ, slow, fast | typ: 42 entries equal, 0.858056 to 1.19977 ns<br>slow: 42 entries equal, 1.88995 to 2.32553 ns<br>fast: 42 entries equal, 0.488887 to 0.761108 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 2099<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 2099<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 2099 |
| sg13g2_IOPadTriOut16mA | c2p_en->pad three_state_disable cell_rise equals rise_transition of the same arc (line 3320) | typ, slow, fast | typ: 42 entries equal, 1.14816 to 1.39988 ns<br>slow: 42 entries equal, 2.04309 to 2.36624 ns<br>fast: 42 entries equal, 0.801469 to 0.994618 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 3307<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 3307<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 3307 |
| sg13g2_IOPadTriOut16mA | c2p_en->pad three_state_disable cell_fall equals fall_transition of the same arc (line 3346) | typ, slow, fast | typ: 42 entries equal, 1.3591 to 1.69253 ns<br>slow: 42 entries equal, 2.61841 to 3.06537 ns<br>fast: 42 entries equal, 0.864764 to 1.12903 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 3333<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 3333<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 3333 |
| sg13g2_IOPadTriOut30mA | c2p_en->pad three_state_disable cell_rise equals rise_transition of the same arc (line 3788) | typ, slow, fast | typ: 42 entries equal, 1.33963 to 1.59423 ns<br>slow: 42 entries equal, 2.2982 to 2.63608 ns<br>fast: 42 entries equal, 0.966732 to 1.15943 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 3775<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 3775<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 3775 |
| sg13g2_IOPadTriOut30mA | c2p_en->pad three_state_disable cell_fall equals fall_transition of the same arc (line 3814) | typ, slow, fast | typ: 42 entries equal, 1.94579 to 2.25424 ns<br>slow: 42 entries equal, 3.44942 to 3.90158 ns<br>fast: 42 entries equal, 1.28636 to 1.54891 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 3801<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 3801<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 3801 |
| sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_disable cell_rise equals rise_transition of the same arc (line 4256) | typ, slow, fast | typ: 42 entries equal, 0.952844 to 1.20632 ns<br>slow: 42 entries equal, 1.77767 to 2.11103 ns<br>fast: 42 entries equal, 0.644849 to 0.842352 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 4243<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 4243<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 4243 |
| sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_disable cell_fall equals fall_transition of the same arc (line 4282) | typ, slow, fast | typ: 42 entries equal, 0.874453 to 1.21679 ns<br>slow: 42 entries equal, 1.92455 to 2.36064 ns<br>fast: 42 entries equal, 0.499289 to 0.77235 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 4269<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 4269<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 4269 |
| sg13g2_IOPadAnalog | pad->pad combinational cell_rise equals cell_fall of the same arc (line 4670) | typ, slow, fast | 4 entries equal, 1000 to 1000 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 4658<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 4658<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 4658 |
| sg13g2_IOPadAnalog | pad->pad combinational rise_transition equals fall_transition of the same arc (line 4676) | typ, slow, fast | 4 entries equal, 200 to 200 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 4664<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 4664<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 4664 |
| sg13g2_IOPadAnalog | pad->pad combinational the same in every corner | typ, slow, fast | cell_rise, rise_transition, cell_fall, fall_transition hold equal values in typ, slow, fast | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 4658<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 4658<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 4658 |

## Row and column counts against the index

None found in the three libraries.

## Index overrides between drive strengths

An arc is listed when the drive strengths of one family, or one drive strength in different families, give it different index values.

3 findings, 3 of them the same in all 3 corners.

| Cell | Table or attribute | Corners | Numbers | File and line |
|---|---|---|---|---|
| sg13g2_IOPadOut*mA | c2p->pad combinational index_2 (total_output_net_capacitance) | typ, slow, fast | 4mA: 1, 2, 3, 4, 7, 10 (own, line 3031); 16mA: 1, 3, 7, 9, 12, 15 (own, as template, line 2645); 30mA: 2, 6, 14, 18, 24, 30 (own, line 2838) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 3031<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 3031<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 3031 |
| *16mA | c2p->pad combinational index_2 across families | typ, slow, fast | sg13g2_IOPadInOut16mA: 1, 2, 3, 4, 7, 10 (line 624); sg13g2_IOPadOut16mA: 1, 3, 7, 9, 12, 15 (line 2645); sg13g2_IOPadTriOut16mA: 1, 2, 3, 4, 7, 10 (line 3250) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib`<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib`<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` |
| *30mA | c2p->pad combinational index_2 across families | typ, slow, fast | sg13g2_IOPadInOut30mA: 1, 2, 3, 4, 7, 10 (line 1320); sg13g2_IOPadOut30mA: 2, 6, 14, 18, 24, 30 (line 2838); sg13g2_IOPadTriOut30mA: 1, 2, 3, 4, 7, 10 (line 3718) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib`<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib`<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` |

## max_capacitance below the load index

10 findings, 9 of them the same in all 3 corners.

| Cell | Table or attribute | Corners | Numbers | File and line |
|---|---|---|---|---|
| sg13g2_IOPadAnalog | pin pad max_capacitance | typ, slow, fast | 500 pF against a largest load index of 30000 pF (pad->pad combinational cell_rise, line 4658) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 4653<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 4653<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 4653 |
| sg13g2_IOPadInOut4mA | pin pad max_capacitance | typ, slow, fast | typ: 1.07593 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 2016)<br>slow: 0.599774 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 2016)<br>fast: 1.65074 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 2016) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 2006<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 2006<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 2006 |
| sg13g2_IOPadOut4mA | pin pad max_capacitance | typ, slow, fast | typ: 1.11146 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 3031)<br>slow: 0.661248 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 3031)<br>fast: 1.6895 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 3031) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 3026<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 3026<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 3026 |
| sg13g2_IOPadTriOut4mA | pin pad max_capacitance | typ, slow, fast | typ: 1.11181 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 4186)<br>slow: 0.661248 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 4186)<br>fast: 1.68907 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 4186) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 4176<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 4176<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 4176 |
| sg13g2_IOPadInOut30mA | pin pad max_capacitance | typ, slow, fast | typ: 4.83452 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 1320)<br>slow: 0.668662 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 1320)<br>fast: 9.99915 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 1320) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 1310<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 1310<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 1310 |
| sg13g2_IOPadTriOut30mA | pin pad max_capacitance | typ, slow | typ: 4.86346 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 3718)<br>slow: 0.698507 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 3718) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 3708<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 3708 |
| sg13g2_IOPadOut30mA | pin pad max_capacitance | typ, slow, fast | typ: 4.53171 pF against a largest load index of 30 pF (c2p->pad combinational cell_rise, line 2838)<br>slow: 2.62768 pF against a largest load index of 30 pF (c2p->pad combinational cell_rise, line 2838)<br>fast: 9.69355 pF against a largest load index of 30 pF (c2p->pad combinational cell_rise, line 2838) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 2833<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 2833<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 2833 |
| sg13g2_IOPadOut16mA | pin pad max_capacitance | typ, slow, fast | typ: 4.21305 pF against a largest load index of 15 pF (c2p->pad combinational cell_rise, line 2645)<br>slow: 2.09528 pF against a largest load index of 15 pF (c2p->pad combinational cell_rise, line 2645)<br>fast: 6.49552 pF against a largest load index of 15 pF (c2p->pad combinational cell_rise, line 2645) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 2640<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 2640<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 2640 |
| sg13g2_IOPadInOut16mA | pin pad max_capacitance | typ, slow, fast | typ: 4.19976 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 624)<br>slow: 2.19096 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 624)<br>fast: 6.47325 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 624) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 614<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 614<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 614 |
| sg13g2_IOPadTriOut16mA | pin pad max_capacitance | typ, slow, fast | typ: 4.21412 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 3250)<br>slow: 2.21523 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 3250)<br>fast: 6.49603 pF against a largest load index of 10 pF (c2p->pad combinational cell_rise, line 3250) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 3240<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 3240<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 3240 |

## Delays and transitions that fall as the load rises

A decrease counts when it exceeds 1e-05 of the entry before it. The kit prints six significant digits, so rounding alone can move two neighbours apart by up to that much.

None found in the three libraries.

## Delays and transitions that fall as the input slew rises

The same limit of 1e-05 applies. A delay that falls as the input slew rises is a weaker finding than one that falls with the load.

None found in the three libraries.

## Cell areas against the LEF

An area counts as different when it is more than 1e-06 of the LEF area away.

None found in the three libraries.

## Supply pads with signal attributes

A supply pad is a cell whose only pins are its pg_pin groups.

None found in the three libraries.

## Other inconsistencies

These checks also ran: timing_sense against the function and the three_state string, arcs from a pin to itself, cells of one cell_footprint with different pins, undeclared input_voltage and output_voltage names, templates whose index reaches more than ten times as far as every other template's, max_capacitance of the pad pin falling as the drive strength rises, and tables that step along the load by at most 2e-05 of the entry.

15 findings, 13 of them the same in all 3 corners.

| Cell | Table or attribute | Corners | Numbers | File and line |
|---|---|---|---|---|
| library | lu_table_template delay_template_2x2 total_output_net_capacitance | typ, slow, fast | index 500, 30000 pF, the other templates reach 15 pF | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 222<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 222<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 222 |
| library | lu_table_template delay_template_2x2 input_net_transition | typ, slow, fast | index 10, 200 ns, the other templates reach 2.5 ns | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 222<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 222<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 222 |
| sg13g2_IOPadInOut30mA | pin pad max_capacitance | slow | 30mA 0.668662 pF below 16mA 2.19096 pF (sg13g2_IOPadInOut16mA line 614) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 1310 |
| sg13g2_IOPadTriOut30mA | pin pad max_capacitance | slow | 30mA 0.698507 pF below 16mA 2.21523 pF (sg13g2_IOPadTriOut16mA line 3240) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 3708 |
| sg13g2_IOPadAnalog | pin pad function | typ, slow, fast | function "(pad)" names its own pin | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 4649<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 4649<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 4649 |
| sg13g2_IOPadAnalog | pad->pad combinational | typ, slow, fast | arc from pin pad to itself | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 4655<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 4655<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 4655 |
| sg13g2_IOPadInOut16mA | cell_footprint "inout" | typ, slow, fast | shared by sg13g2_IOPadInOut16mA, sg13g2_IOPadInOut30mA, sg13g2_IOPadInOut4mA with pins c2p (input), c2p_en (input), p2c (output), pad (inout); sg13g2_IOPadOut16mA, sg13g2_IOPadOut30mA, sg13g2_IOPadOut4mA with pins c2p (input), pad (output) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 497<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 497<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 497 |
| sg13g2_IOPadAnalog | pin pad output_voltage | typ, slow, fast | output_voltage "core_output" is not declared (the library declares core, pad) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 4650<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 4650<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 4650 |
| sg13g2_IOPadAnalog | pin padres input_voltage | typ, slow, fast | input_voltage "io_input" is not declared (the library declares core, pad) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 4687<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 4687<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 4687 |
| sg13g2_IOPadInOut16mA | c2p_en->pad three_state_disable flat along the load | typ, slow, fast | typ: cell_rise, rise_transition, cell_fall, fall_transition: every step from 1 to 10 pF is positive and at most 0.002% of the entry<br>slow: cell_rise, rise_transition: every step from 1 to 10 pF is positive and at most 0.002% of the entry<br>fast: cell_rise, rise_transition: every step from 1 to 10 pF is positive and at most 0.002% of the entry | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 681<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 681<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 681 |
| sg13g2_IOPadInOut30mA | c2p_en->pad three_state_disable flat along the load | typ, slow, fast | cell_rise, rise_transition: every step from 1 to 10 pF is positive and at most 0.002% of the entry | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 1377<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 1377<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 1377 |
| sg13g2_IOPadInOut4mA | c2p_en->pad three_state_disable flat along the load | typ, slow, fast | typ: cell_rise, rise_transition, cell_fall, fall_transition: every step from 1 to 10 pF is positive and at most 0.002% of the entry<br>slow: cell_rise, rise_transition: every step from 1 to 10 pF is positive and at most 0.002% of the entry<br>fast: cell_rise, rise_transition: every step from 1 to 10 pF is positive and at most 0.002% of the entry | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 2073<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 2073<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 2073 |
| sg13g2_IOPadTriOut16mA | c2p_en->pad three_state_disable flat along the load | typ, slow, fast | cell_rise, rise_transition, cell_fall, fall_transition: every step from 1 to 10 pF is positive and at most 0.002% of the entry | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 3307<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 3307<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 3307 |
| sg13g2_IOPadTriOut30mA | c2p_en->pad three_state_disable flat along the load | typ, slow, fast | cell_rise, rise_transition, cell_fall, fall_transition: every step from 1 to 10 pF is positive and at most 0.002% of the entry | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 3775<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 3775<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 3775 |
| sg13g2_IOPadTriOut4mA | c2p_en->pad three_state_disable flat along the load | typ, slow, fast | cell_rise, rise_transition, cell_fall, fall_transition: every step from 1 to 10 pF is positive and at most 0.002% of the entry | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 4243<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 4243<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 4243 |

## Bias of the kit against the project's runs

Each entry is the signed median of (project - kit) / kit over the grid points that the written table shares with the kit's, with the count of points (run 2026-12-22 CI sample refined).

| Pad | Arc class | typ | slow | fast |
|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | combinational_delay | -8.4% (84) | -8.4% (84) | -8.8% (84) |
| sg13g2_IOPadInOut30mA | combinational_slew | -4.6% (84) | -4.0% (84) | -5.5% (84) |
| sg13g2_IOPadInOut30mA | disable_delay | -7.3% (84) | -7.7% (84) | -7.3% (84) |
| sg13g2_IOPadInOut30mA | enable_delay | -10.3% (84) | -9.2% (84) | -10.9% (84) |
| sg13g2_IOPadInOut30mA | enable_slew | -4.4% (84) | -6.7% (84) | -4.3% (84) |
| sg13g2_IOPadInOut30mA | receive_delay | -4.7% (280) | -4.6% (462) | -4.6% (200) |
| sg13g2_IOPadInOut30mA | receive_slew | -5.3% (280) | -5.0% (462) | -4.8% (200) |
| sg13g2_IOPadOut16mA | combinational_delay | -7.8% (84) | -8.2% (84) | -8.0% (84) |
| sg13g2_IOPadOut16mA | combinational_slew | -2.9% (84) | -2.5% (84) | -3.6% (84) |
| sg13g2_IOPadOut4mA | combinational_delay | -6.8% (84) | -7.6% (84) | -6.5% (84) |
| sg13g2_IOPadOut4mA | combinational_slew | -2.4% (84) | -2.1% (84) | -2.7% (84) |
| sg13g2_IOPadTriOut4mA | combinational_delay | -7.5% (84) | -8.0% (84) | -7.5% (84) |
| sg13g2_IOPadTriOut4mA | combinational_slew | -2.4% (84) | -2.2% (84) | -2.7% (84) |
| sg13g2_IOPadTriOut4mA | disable_delay | -13.5% (84) | -13.3% (84) | -13.9% (84) |
| sg13g2_IOPadTriOut4mA | enable_delay | -11.1% (84) | -9.3% (84) | -12.1% (84) |
| sg13g2_IOPadTriOut4mA | enable_slew | -2.4% (84) | -2.1% (84) | -2.7% (84) |

The signed median is negative in all 48 groups (2.1% to 13.9%), so the kit's delays and slews lie above the project's runs for every pad, arc class and corner.
