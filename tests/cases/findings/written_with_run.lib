/*
 cell_a2mA at typ, a header for the run name reader (run cases sample).
*/
library (cell_a2mA_typ) {
  time_unit : "1ns";
}
