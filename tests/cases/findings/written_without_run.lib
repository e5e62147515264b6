/*
 cell_a2mA at typ, a header without a run name.
*/
library (cell_a2mA_typ) {
  time_unit : "1ns";
}
