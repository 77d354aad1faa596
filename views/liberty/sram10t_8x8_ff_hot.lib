/* sram10t_8x8_ff_hot.lib, written by alybitsizer liberty from sram10t_8x8.timing.yaml.
   Constraints, widths, capacitances and leakage are from ngspice runs on
   the extracted tile at ff, 85 C and 1.2 V. The 1.0 ns write
   pulse and the 0.5 ns gap from W falling to R rising are the operating
   contract of the datasheet and the Verilog model, not constraints here.
   A read delay is that of the slowest column of a word whose neighbouring
   columns differ, read just after a read of the inverse word on another
   row, so DOUT starts from the level that that read left on it.
   Every input edge was a straight ramp of 0.1 ns. The scalar constraints
   were characterised with such edges and were seen to fail with slower
   ones. */
library (sram10t_8x8_ff_hot) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 85;
  operating_conditions (ff_hot) {
    process : 1;
    voltage : 1.2;
    temperature : 85;
  }
  default_operating_conditions : ff_hot;
  lu_table_template (sram10t_8x8_load) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25");
  }
  cell (sram10t_8x8) {
    area : 1284.864;
    interface_timing : true;
    cell_leakage_power : 7576;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (DIN0) {
      direction : input;
      capacitance : 0.01364;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.226"); }
        fall_constraint (scalar) { values ("0.196"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.221"); }
        fall_constraint (scalar) { values ("-0.190"); }
      }
    }
    pin (DIN1) {
      direction : input;
      capacitance : 0.01364;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.226"); }
        fall_constraint (scalar) { values ("0.196"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.221"); }
        fall_constraint (scalar) { values ("-0.190"); }
      }
    }
    pin (DIN2) {
      direction : input;
      capacitance : 0.01364;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.226"); }
        fall_constraint (scalar) { values ("0.196"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.221"); }
        fall_constraint (scalar) { values ("-0.190"); }
      }
    }
    pin (DIN3) {
      direction : input;
      capacitance : 0.01364;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.226"); }
        fall_constraint (scalar) { values ("0.196"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.221"); }
        fall_constraint (scalar) { values ("-0.190"); }
      }
    }
    pin (DIN4) {
      direction : input;
      capacitance : 0.01364;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.226"); }
        fall_constraint (scalar) { values ("0.196"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.221"); }
        fall_constraint (scalar) { values ("-0.190"); }
      }
    }
    pin (DIN5) {
      direction : input;
      capacitance : 0.01364;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.226"); }
        fall_constraint (scalar) { values ("0.196"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.221"); }
        fall_constraint (scalar) { values ("-0.190"); }
      }
    }
    pin (DIN6) {
      direction : input;
      capacitance : 0.01364;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.226"); }
        fall_constraint (scalar) { values ("0.196"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.221"); }
        fall_constraint (scalar) { values ("-0.190"); }
      }
    }
    pin (DIN7) {
      direction : input;
      capacitance : 0.01364;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.226"); }
        fall_constraint (scalar) { values ("0.196"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.221"); }
        fall_constraint (scalar) { values ("-0.190"); }
      }
    }
    pin (DOUT0) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("2.736, 3.251, 4.283, 7.375, 12.53, 17.69, 22.85, 28"); }
        rise_transition (sram10t_8x8_load) { values ("5.259, 6.322, 8.445, 14.81, 25.43, 36.05, 46.67, 57.29"); }
        cell_fall (sram10t_8x8_load) { values ("2.316, 2.803, 3.775, 6.684, 11.54, 16.38, 21.23, 26.08"); }
        fall_transition (sram10t_8x8_load) { values ("5.506, 6.646, 8.929, 15.79, 27.23, 38.67, 50.11, 61.56"); }
      }
    }
    pin (DOUT1) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("2.736, 3.251, 4.283, 7.375, 12.53, 17.69, 22.85, 28"); }
        rise_transition (sram10t_8x8_load) { values ("5.259, 6.322, 8.445, 14.81, 25.43, 36.05, 46.67, 57.29"); }
        cell_fall (sram10t_8x8_load) { values ("2.316, 2.803, 3.775, 6.684, 11.54, 16.38, 21.23, 26.08"); }
        fall_transition (sram10t_8x8_load) { values ("5.506, 6.646, 8.929, 15.79, 27.23, 38.67, 50.11, 61.56"); }
      }
    }
    pin (DOUT2) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("2.736, 3.251, 4.283, 7.375, 12.53, 17.69, 22.85, 28"); }
        rise_transition (sram10t_8x8_load) { values ("5.259, 6.322, 8.445, 14.81, 25.43, 36.05, 46.67, 57.29"); }
        cell_fall (sram10t_8x8_load) { values ("2.316, 2.803, 3.775, 6.684, 11.54, 16.38, 21.23, 26.08"); }
        fall_transition (sram10t_8x8_load) { values ("5.506, 6.646, 8.929, 15.79, 27.23, 38.67, 50.11, 61.56"); }
      }
    }
    pin (DOUT3) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("2.736, 3.251, 4.283, 7.375, 12.53, 17.69, 22.85, 28"); }
        rise_transition (sram10t_8x8_load) { values ("5.259, 6.322, 8.445, 14.81, 25.43, 36.05, 46.67, 57.29"); }
        cell_fall (sram10t_8x8_load) { values ("2.316, 2.803, 3.775, 6.684, 11.54, 16.38, 21.23, 26.08"); }
        fall_transition (sram10t_8x8_load) { values ("5.506, 6.646, 8.929, 15.79, 27.23, 38.67, 50.11, 61.56"); }
      }
    }
    pin (DOUT4) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("2.736, 3.251, 4.283, 7.375, 12.53, 17.69, 22.85, 28"); }
        rise_transition (sram10t_8x8_load) { values ("5.259, 6.322, 8.445, 14.81, 25.43, 36.05, 46.67, 57.29"); }
        cell_fall (sram10t_8x8_load) { values ("2.316, 2.803, 3.775, 6.684, 11.54, 16.38, 21.23, 26.08"); }
        fall_transition (sram10t_8x8_load) { values ("5.506, 6.646, 8.929, 15.79, 27.23, 38.67, 50.11, 61.56"); }
      }
    }
    pin (DOUT5) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("2.736, 3.251, 4.283, 7.375, 12.53, 17.69, 22.85, 28"); }
        rise_transition (sram10t_8x8_load) { values ("5.259, 6.322, 8.445, 14.81, 25.43, 36.05, 46.67, 57.29"); }
        cell_fall (sram10t_8x8_load) { values ("2.316, 2.803, 3.775, 6.684, 11.54, 16.38, 21.23, 26.08"); }
        fall_transition (sram10t_8x8_load) { values ("5.506, 6.646, 8.929, 15.79, 27.23, 38.67, 50.11, 61.56"); }
      }
    }
    pin (DOUT6) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("2.736, 3.251, 4.283, 7.375, 12.53, 17.69, 22.85, 28"); }
        rise_transition (sram10t_8x8_load) { values ("5.259, 6.322, 8.445, 14.81, 25.43, 36.05, 46.67, 57.29"); }
        cell_fall (sram10t_8x8_load) { values ("2.316, 2.803, 3.775, 6.684, 11.54, 16.38, 21.23, 26.08"); }
        fall_transition (sram10t_8x8_load) { values ("5.506, 6.646, 8.929, 15.79, 27.23, 38.67, 50.11, 61.56"); }
      }
    }
    pin (DOUT7) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("2.736, 3.251, 4.283, 7.375, 12.53, 17.69, 22.85, 28"); }
        rise_transition (sram10t_8x8_load) { values ("5.259, 6.322, 8.445, 14.81, 25.43, 36.05, 46.67, 57.29"); }
        cell_fall (sram10t_8x8_load) { values ("2.316, 2.803, 3.775, 6.684, 11.54, 16.38, 21.23, 26.08"); }
        fall_transition (sram10t_8x8_load) { values ("5.506, 6.646, 8.929, 15.79, 27.23, 38.67, 50.11, 61.56"); }
      }
    }
    pin (W0) {
      direction : input;
      capacitance : 0.03276;
      min_pulse_width_high : 0.265;
    }
    pin (WB0) {
      direction : input;
      capacitance : 0.03594;
    }
    pin (R0) {
      direction : input;
      capacitance : 0.0665;
    }
    pin (RB0) {
      direction : input;
      capacitance : 0.01544;
    }
    pin (W1) {
      direction : input;
      capacitance : 0.03276;
      min_pulse_width_high : 0.265;
    }
    pin (WB1) {
      direction : input;
      capacitance : 0.03594;
    }
    pin (R1) {
      direction : input;
      capacitance : 0.0665;
    }
    pin (RB1) {
      direction : input;
      capacitance : 0.01544;
    }
    pin (W2) {
      direction : input;
      capacitance : 0.03276;
      min_pulse_width_high : 0.265;
    }
    pin (WB2) {
      direction : input;
      capacitance : 0.03594;
    }
    pin (R2) {
      direction : input;
      capacitance : 0.0665;
    }
    pin (RB2) {
      direction : input;
      capacitance : 0.01544;
    }
    pin (W3) {
      direction : input;
      capacitance : 0.03276;
      min_pulse_width_high : 0.265;
    }
    pin (WB3) {
      direction : input;
      capacitance : 0.03594;
    }
    pin (R3) {
      direction : input;
      capacitance : 0.0665;
    }
    pin (RB3) {
      direction : input;
      capacitance : 0.01544;
    }
    pin (W4) {
      direction : input;
      capacitance : 0.03276;
      min_pulse_width_high : 0.265;
    }
    pin (WB4) {
      direction : input;
      capacitance : 0.03594;
    }
    pin (R4) {
      direction : input;
      capacitance : 0.0665;
    }
    pin (RB4) {
      direction : input;
      capacitance : 0.01544;
    }
    pin (W5) {
      direction : input;
      capacitance : 0.03276;
      min_pulse_width_high : 0.265;
    }
    pin (WB5) {
      direction : input;
      capacitance : 0.03594;
    }
    pin (R5) {
      direction : input;
      capacitance : 0.0665;
    }
    pin (RB5) {
      direction : input;
      capacitance : 0.01544;
    }
    pin (W6) {
      direction : input;
      capacitance : 0.03276;
      min_pulse_width_high : 0.265;
    }
    pin (WB6) {
      direction : input;
      capacitance : 0.03594;
    }
    pin (R6) {
      direction : input;
      capacitance : 0.0665;
    }
    pin (RB6) {
      direction : input;
      capacitance : 0.01544;
    }
    pin (W7) {
      direction : input;
      capacitance : 0.03276;
      min_pulse_width_high : 0.265;
    }
    pin (WB7) {
      direction : input;
      capacitance : 0.03594;
    }
    pin (R7) {
      direction : input;
      capacitance : 0.0665;
    }
    pin (RB7) {
      direction : input;
      capacitance : 0.01544;
    }
  }
}
