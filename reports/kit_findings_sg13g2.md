# sg13g2_io kit findings

These are inconsistencies of the kit's own Liberty files, found by code from the shipped files. Every cell of the three corner libraries below was read (sg13g2_IOPadAnalog, sg13g2_IOPadIOVdd, sg13g2_IOPadIOVss, sg13g2_IOPadIn, sg13g2_IOPadInOut16mA, sg13g2_IOPadInOut30mA, sg13g2_IOPadInOut4mA, sg13g2_IOPadOut16mA, sg13g2_IOPadOut30mA, sg13g2_IOPadOut4mA, sg13g2_IOPadTriOut16mA, sg13g2_IOPadTriOut30mA, sg13g2_IOPadTriOut4mA, sg13g2_IOPadVdd, sg13g2_IOPadVss). Delay and transition tables were checked for copies, index and monotonic steps, and power tables for their row and column counts only. Cell areas were compared with the macros of `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef`, whose SIZE lines are the only part of the LEF that was read. The 1p5V, 1p65V and 1p35V variants and the dummy library were not read. Lines are those of the Liberty text, and values are in the library's units (ns and pF).

The file is written by `padmodels findings --kit sg13g2 --written 'build/lib_all/{corner}/*.lib' --out reports/kit_findings_sg13g2.md`. The last three sections use the written libraries `build/lib_all/fast/sg13g2_IOPadInOut30mA.lib`, `build/lib_all/fast/sg13g2_IOPadOut16mA.lib`, `build/lib_all/fast/sg13g2_IOPadOut4mA.lib`, `build/lib_all/fast/sg13g2_IOPadTriOut4mA.lib`, `build/lib_all/slow/sg13g2_IOPadInOut30mA.lib`, `build/lib_all/slow/sg13g2_IOPadOut16mA.lib`, `build/lib_all/slow/sg13g2_IOPadOut4mA.lib`, `build/lib_all/slow/sg13g2_IOPadTriOut4mA.lib`, `build/lib_all/typ/sg13g2_IOPadIn.lib`, `build/lib_all/typ/sg13g2_IOPadInOut16mA.lib`, `build/lib_all/typ/sg13g2_IOPadInOut30mA.lib`, `build/lib_all/typ/sg13g2_IOPadInOut4mA.lib`, `build/lib_all/typ/sg13g2_IOPadOut16mA.lib`, `build/lib_all/typ/sg13g2_IOPadOut30mA.lib`, `build/lib_all/typ/sg13g2_IOPadOut4mA.lib`, `build/lib_all/typ/sg13g2_IOPadTriOut16mA.lib`, `build/lib_all/typ/sg13g2_IOPadTriOut30mA.lib`, `build/lib_all/typ/sg13g2_IOPadTriOut4mA.lib`, made by `run 2026-12-23 CI sample`, `run convergence 2026-12-22` as their header comments state.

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

## Voltage levels against the voltage_map

The high levels of a group (vih and vimax, or voh and vomax) are compared with the voltage_map entry of the related power pin of every pin that names the group, and the low levels with that of the related ground pin. A level counts as different when it is more than 1 mV away.

4 findings, 0 of them the same in all 3 corners.

| Cell | Table or attribute | Corners | Numbers | File and line |
|---|---|---|---|---|
| library | input_voltage pad | slow, fast | slow: vih 3.3 V and vimax 3.3 V against iovdd 3 V in the voltage_map (pad of 4 cells)<br>fast: vih 3.3 V and vimax 3.3 V against iovdd 3.6 V in the voltage_map (pad of 4 cells) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 68<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 68 |
| library | output_voltage pad | slow, fast | slow: voh 3.3 V and vomax 3.3 V against iovdd 3 V in the voltage_map (pad of 9 cells)<br>fast: voh 3.3 V and vomax 3.3 V against iovdd 3.6 V in the voltage_map (pad of 9 cells) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 80<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 80 |
| library | input_voltage core | slow, fast | slow: vih 1.2 V and vimax 1.2 V against vdd 1.08 V in the voltage_map (c2p of 9 cells; c2p_en of 6 cells)<br>fast: vih 1.2 V and vimax 1.2 V against vdd 1.32 V in the voltage_map (c2p of 9 cells; c2p_en of 6 cells) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 74<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 74 |
| library | output_voltage core | slow, fast | slow: voh 1.2 V and vomax 1.2 V against vdd 1.08 V in the voltage_map (p2c of 4 cells)<br>fast: voh 1.2 V and vomax 1.2 V against vdd 1.32 V in the voltage_map (p2c of 4 cells) | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 86<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 86 |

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

Each entry is the signed median of (project - kit) / kit over the grid points that the written table shares with the kit's, with the count of points (run 2026-12-23 CI sample, run convergence 2026-12-22).

| Pad | Arc class | typ | slow | fast |
|---|---|---|---|---|
| sg13g2_IOPadIn | receive_delay | -4.5% (280) | not written | not written |
| sg13g2_IOPadIn | receive_slew | -5.5% (280) | not written | not written |
| sg13g2_IOPadInOut16mA | combinational_delay | -8.8% (84) | not written | not written |
| sg13g2_IOPadInOut16mA | combinational_slew | -5.3% (84) | not written | not written |
| sg13g2_IOPadInOut16mA | disable_delay | -8.8% (84) | not written | not written |
| sg13g2_IOPadInOut16mA | enable_delay | -10.7% (84) | not written | not written |
| sg13g2_IOPadInOut16mA | enable_slew | -3.9% (84) | not written | not written |
| sg13g2_IOPadInOut16mA | receive_delay | -4.6% (280) | not written | not written |
| sg13g2_IOPadInOut16mA | receive_slew | -5.2% (280) | not written | not written |
| sg13g2_IOPadInOut30mA | combinational_delay | -8.4% (84) | -8.4% (84) | -8.8% (84) |
| sg13g2_IOPadInOut30mA | combinational_slew | -4.6% (84) | -4.0% (84) | -5.5% (84) |
| sg13g2_IOPadInOut30mA | disable_delay | -7.3% (84) | -7.7% (84) | -7.3% (84) |
| sg13g2_IOPadInOut30mA | enable_delay | -10.3% (84) | -9.2% (84) | -10.9% (84) |
| sg13g2_IOPadInOut30mA | enable_slew | -4.4% (84) | -6.7% (84) | -4.3% (84) |
| sg13g2_IOPadInOut30mA | receive_delay | -4.7% (280) | -4.6% (462) | -4.6% (200) |
| sg13g2_IOPadInOut30mA | receive_slew | -5.3% (280) | -5.0% (462) | -4.8% (200) |
| sg13g2_IOPadInOut4mA | combinational_delay | -7.0% (84) | not written | not written |
| sg13g2_IOPadInOut4mA | combinational_slew | -3.2% (84) | not written | not written |
| sg13g2_IOPadInOut4mA | disable_delay | -11.9% (84) | not written | not written |
| sg13g2_IOPadInOut4mA | enable_delay | -10.8% (84) | not written | not written |
| sg13g2_IOPadInOut4mA | enable_slew | -3.2% (84) | not written | not written |
| sg13g2_IOPadInOut4mA | receive_delay | -4.7% (280) | not written | not written |
| sg13g2_IOPadInOut4mA | receive_slew | -5.2% (280) | not written | not written |
| sg13g2_IOPadOut16mA | combinational_delay | -7.8% (84) | -8.2% (84) | -8.0% (84) |
| sg13g2_IOPadOut16mA | combinational_slew | -2.9% (84) | -2.5% (84) | -3.6% (84) |
| sg13g2_IOPadOut30mA | combinational_delay | -7.3% (84) | not written | not written |
| sg13g2_IOPadOut30mA | combinational_slew | -3.3% (84) | not written | not written |
| sg13g2_IOPadOut4mA | combinational_delay | -6.8% (84) | -7.6% (84) | -6.5% (84) |
| sg13g2_IOPadOut4mA | combinational_slew | -2.4% (84) | -2.1% (84) | -2.7% (84) |
| sg13g2_IOPadTriOut16mA | combinational_delay | -9.8% (84) | not written | not written |
| sg13g2_IOPadTriOut16mA | combinational_slew | -5.2% (84) | not written | not written |
| sg13g2_IOPadTriOut16mA | disable_delay | -10.1% (84) | not written | not written |
| sg13g2_IOPadTriOut16mA | enable_delay | -11.7% (84) | not written | not written |
| sg13g2_IOPadTriOut16mA | enable_slew | -3.9% (84) | not written | not written |
| sg13g2_IOPadTriOut30mA | combinational_delay | -9.5% (84) | not written | not written |
| sg13g2_IOPadTriOut30mA | combinational_slew | -4.8% (84) | not written | not written |
| sg13g2_IOPadTriOut30mA | disable_delay | -8.5% (84) | not written | not written |
| sg13g2_IOPadTriOut30mA | enable_delay | -11.4% (84) | not written | not written |
| sg13g2_IOPadTriOut30mA | enable_slew | -3.8% (84) | not written | not written |
| sg13g2_IOPadTriOut4mA | combinational_delay | -7.5% (84) | -8.0% (84) | -7.5% (84) |
| sg13g2_IOPadTriOut4mA | combinational_slew | -2.4% (84) | -2.2% (84) | -2.7% (84) |
| sg13g2_IOPadTriOut4mA | disable_delay | -13.5% (84) | -13.3% (84) | -13.9% (84) |
| sg13g2_IOPadTriOut4mA | enable_delay | -11.1% (84) | -9.3% (84) | -12.1% (84) |
| sg13g2_IOPadTriOut4mA | enable_slew | -2.4% (84) | -2.1% (84) | -2.7% (84) |

The signed median is negative in all 76 groups (2.1% to 13.9%), so the kit's delays and slews lie above the project's runs for every pad, arc class and corner.

## Kit tables flat along the input slew where the project's runs move

A kit table counts as flat when every entry lies within the arc bound (5% or 2 ps) of the entry at the smallest slew of its column, so that its first row could stand for the whole table. It is listed when the written table of the same pad, arc, table and corner moves past that bound by the same measure, over the written slews and loads inside the kit's index range. Both figures are given in units of the bound. Kit transitions that copy a delay table are left out, as in the kit comparison.

4 findings, 1 of them the same in all 3 corners.

| Cell | Table or attribute | Corners | Numbers | File and line |
|---|---|---|---|---|
| sg13g2_IOPadInOut30mA | pad->p2c combinational cell_rise | typ, slow, fast | typ: kit: within 0.00144 of the bound from 0.12 to 3.5 ns, largest move 0.006 ps; written: 105 times the bound (0.175117 ns at 0.12 ns to -0.0351308 ns at 1.2 ns, 0.168 pF), largest move 862.9 ps (0.073858 ns at 0.12 ns to -0.789015 ns at 3.5 ns, 0.024 pF) in `build/lib_all/typ/sg13g2_IOPadInOut30mA.lib` line 131<br>slow: kit: within 0.509 of the bound from 0.12 to 3.5 ns, largest move 6.003 ps; written: 188 times the bound (0.338833 ns at 0.12 ns to -0.0376807 ns at 2.4 ns, 0.228 pF), largest move 663.3 ps (0.116683 ns at 0.12 ns to -0.546637 ns at 3.5 ns, 0.024 pF) in `build/lib_all/slow/sg13g2_IOPadInOut30mA.lib` line 132<br>fast: kit: within 0.00229 of the bound from 0.12 to 3.5 ns, largest move 0.006 ps; written: 76.3 times the bound (0.14288 ns at 0.12 ns to -0.0507981 ns at 0.9 ns, 0.24 pF), largest move 1053 ps (0.0456302 ns at 0.12 ns to -1.00782 ns at 3.5 ns, 0.024 pF) in `build/lib_all/fast/sg13g2_IOPadInOut30mA.lib` line 130 | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 1619<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_slow_1p08V_3p0V_125C.lib` line 1619<br>`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_fast_1p32V_3p6V_m40C.lib` line 1619 |
| sg13g2_IOPadIn | pad->p2c combinational cell_rise | typ | kit: within 0.00145 of the bound from 0.12 to 3.5 ns, largest move 0.006 ps; written: 105 times the bound (0.175131 ns at 0.12 ns to -0.0351308 ns at 1.2 ns, 0.168 pF), largest move 862.9 ps (0.0738873 ns at 0.12 ns to -0.789015 ns at 3.5 ns, 0.024 pF) in `build/lib_all/typ/sg13g2_IOPadIn.lib` line 98 | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 363 |
| sg13g2_IOPadInOut4mA | pad->p2c combinational cell_rise | typ | kit: within 0.00144 of the bound from 0.12 to 3.5 ns, largest move 0.006 ps; written: 105 times the bound (0.175111 ns at 0.12 ns to -0.0351308 ns at 1.2 ns, 0.168 pF), largest move 862.9 ps (0.0738661 ns at 0.12 ns to -0.789015 ns at 3.5 ns, 0.024 pF) in `build/lib_all/typ/sg13g2_IOPadInOut4mA.lib` line 131 | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 2315 |
| sg13g2_IOPadInOut16mA | pad->p2c combinational cell_rise | typ | kit: within 0.00144 of the bound from 0.12 to 3.5 ns, largest move 0.006 ps; written: 105 times the bound (0.175105 ns at 0.12 ns to -0.0351308 ns at 1.2 ns, 0.168 pF), largest move 862.9 ps (0.0738579 ns at 0.12 ns to -0.789015 ns at 3.5 ns, 0.024 pF) in `build/lib_all/typ/sg13g2_IOPadInOut16mA.lib` line 131 | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib` line 923 |

Each pad with a flat kit table is listed below with what could be compared at each corner.

| Pad | typ | slow | fast |
|---|---|---|---|
| sg13g2_IOPadAnalog | 4 flat, not written | 4 flat, not written | 4 flat, not written |
| sg13g2_IOPadIn | 1 flat, 1 compared, 1 past the bound | 2 flat, not written | 1 flat, not written |
| sg13g2_IOPadInOut16mA | 5 flat, 5 compared, 1 past the bound | 6 flat, not written | 5 flat, not written |
| sg13g2_IOPadInOut30mA | 5 flat, 5 compared, 1 past the bound | 6 flat, 6 compared, 1 past the bound | 5 flat, 5 compared, 1 past the bound |
| sg13g2_IOPadInOut4mA | 5 flat, 5 compared, 1 past the bound | 6 flat, not written | 5 flat, not written |
| sg13g2_IOPadOut16mA | 2 flat, 2 compared, 0 past the bound | 2 flat, 2 compared, 0 past the bound | 2 flat, 2 compared, 0 past the bound |
| sg13g2_IOPadOut30mA | 2 flat, 2 compared, 0 past the bound | 3 flat, not written | 2 flat, not written |
| sg13g2_IOPadOut4mA | 2 flat, 2 compared, 0 past the bound | 2 flat, 2 compared, 0 past the bound | 2 flat, 2 compared, 0 past the bound |
| sg13g2_IOPadTriOut16mA | 4 flat, 4 compared, 0 past the bound | 4 flat, not written | 4 flat, not written |
| sg13g2_IOPadTriOut30mA | 4 flat, 4 compared, 0 past the bound | 4 flat, not written | 4 flat, not written |
| sg13g2_IOPadTriOut4mA | 4 flat, 4 compared, 0 past the bound | 4 flat, 4 compared, 0 past the bound | 4 flat, 4 compared, 0 past the bound |

## Pin capacitance of the written libraries against the kit

Each entry is the written `capacitance` of the pin over the kit's, followed by both values in pF (written / kit). A pin without a `capacitance` attribute reads none, and a pin that the cell lacks reads no pin.

| Pad | Corner | pad | c2p | c2p_en | p2c |
|---|---|---|---|---|---|
| sg13g2_IOPadIn | typ | 0.505 (0.111482 / 0.220657) | no pin | no pin | none in either |
| sg13g2_IOPadInOut16mA | typ | 0.671 (0.177905 / 0.26512) | 1.206 (0.0332665 / 0.0275776) | 1.070 (0.0270346 / 0.0252767) | none in either |
| sg13g2_IOPadInOut30mA | typ | 0.666 (0.236034 / 0.354236) | 1.206 (0.0332661 / 0.0275776) | 1.069 (0.0270346 / 0.0252782) | none in either |
| sg13g2_IOPadInOut30mA | slow | 0.676 (0.247716 / 0.36632) | 1.255 (0.0316356 / 0.0252022) | 1.080 (0.0257587 / 0.0238589) | none in either |
| sg13g2_IOPadInOut30mA | fast | 0.656 (0.226218 / 0.344807) | 1.174 (0.0352154 / 0.029988) | 1.056 (0.0284201 / 0.0269102) | none in either |
| sg13g2_IOPadInOut4mA | typ | 0.679 (0.128081 / 0.188577) | 1.206 (0.0332664 / 0.0275776) | 1.069 (0.0270344 / 0.0252808) | none in either |
| sg13g2_IOPadOut16mA | typ | none in either | 1.031 (0.0404238 / 0.0392194) | no pin | no pin |
| sg13g2_IOPadOut16mA | slow | none in either | 1.037 (0.0384815 / 0.0371182) | no pin | no pin |
| sg13g2_IOPadOut16mA | fast | none in either | 1.023 (0.0427694 / 0.0418272) | no pin | no pin |
| sg13g2_IOPadOut30mA | typ | none in either | 1.031 (0.0404238 / 0.0392183) | no pin | no pin |
| sg13g2_IOPadOut4mA | typ | none in either | 1.031 (0.0404216 / 0.0392157) | no pin | no pin |
| sg13g2_IOPadOut4mA | slow | none in either | 1.037 (0.0384803 / 0.0371154) | no pin | no pin |
| sg13g2_IOPadOut4mA | fast | none in either | 1.023 (0.0427638 / 0.0418143) | no pin | no pin |
| sg13g2_IOPadTriOut16mA | typ | 0.663 (0.159768 / 0.24106) | 1.213 (0.033266 / 0.0274344) | 1.042 (0.0270346 / 0.0259441) | no pin |
| sg13g2_IOPadTriOut30mA | typ | 0.657 (0.21789 / 0.331669) | 1.213 (0.0332661 / 0.0274344) | 1.042 (0.0270346 / 0.0259423) | no pin |
| sg13g2_IOPadTriOut4mA | typ | 0.674 (0.109946 / 0.163207) | 1.214 (0.0333001 / 0.0274345) | 1.042 (0.0270344 / 0.0259476) | no pin |
| sg13g2_IOPadTriOut4mA | slow | 0.694 (0.115532 / 0.166368) | 1.246 (0.0316357 / 0.0253911) | 1.054 (0.0257589 / 0.0244495) | no pin |
| sg13g2_IOPadTriOut4mA | fast | 0.652 (0.104564 / 0.160427) | 1.185 (0.0352232 / 0.0297151) | 1.028 (0.0284202 / 0.0276546) | no pin |

These pads of the kit have no written library, so their capacitance was not compared: sg13g2_IOPadAnalog at typ, slow, fast; sg13g2_IOPadIn at slow, fast; sg13g2_IOPadInOut16mA at slow, fast; sg13g2_IOPadInOut4mA at slow, fast; sg13g2_IOPadOut30mA at slow, fast; sg13g2_IOPadTriOut16mA at slow, fast; sg13g2_IOPadTriOut30mA at slow, fast.
