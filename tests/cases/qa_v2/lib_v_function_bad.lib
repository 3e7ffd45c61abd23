/* QA v2 case: QENC's G function with A and B swapped (A B', the model has A' B). */
library (qa2_pins) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (QENC) {
    area : 4.8384;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pin (G) {
      direction : output;
      function : "A B'";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ( \
          "0.02, 0.05", \
          "0.03, 0.06" \
        ); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
      }
    }
    pin (EQ) {
      direction : output;
      function : "(A B + A' B')";
      timing () { related_pin : "A"; timing_sense : non_unate; }
      timing () { related_pin : "B"; timing_sense : non_unate; }
    }
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
  }
  cell (QMRG) {
    area : 6.4512;
    pg_pin (VDD) { pg_type : primary_power; }
    pg_pin (VSS) { pg_type : primary_ground; }
    pin (G) {
      direction : output;
      function : "G1 + EQ1 * G0";
      timing () { related_pin : "G1"; timing_sense : positive_unate; }
      timing () { related_pin : "EQ1"; timing_sense : positive_unate; }
      timing () { related_pin : "G0"; timing_sense : positive_unate; }
    }
    pin (EQ) {
      direction : output;
      function : "(EQ1 EQ0)";
      timing () { related_pin : "EQ1 EQ0"; timing_sense : positive_unate; }
    }
    pin (G1) { direction : input; }
    pin (EQ1) { direction : input; }
    pin (G0) { direction : input; }
    pin (EQ0) { direction : input; }
  }
  cell (QTIE) {
    area : 1.6128;
    pin (Y) { direction : output; function : "1"; }
  }
  cell (QTAP) {
    area : 1.6128;
    dont_use : true;
  }
  cell (QAND) {
    pin (Y) {
      direction : output;
      function : "A B";
      timing () { related_pin : "A"; timing_sense : positive_unate; }
      timing () { related_pin : "B"; timing_sense : positive_unate; }
    }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (QINVL) {
    pin (Y) { direction : output; function : "A'"; timing () { related_pin : "A"; timing_sense : negative_unate; } }
    pin (A) { direction : input; }
  }
}
