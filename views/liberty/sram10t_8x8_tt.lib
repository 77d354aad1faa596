/* sram10t_8x8_tt.lib, written by alybitsizer liberty from sram10t_8x8.timing.yaml.
   Constraints, widths, capacitances and leakage are from ngspice runs on
   the extracted tile at tt, 27 C and 1.2 V. The 1.0 ns write
   pulse and the 0.5 ns gap from W falling to R rising are the operating
   contract of the datasheet and the Verilog model, not constraints here.
   A read delay is that of the slowest column of a word whose neighbouring
   columns differ, read just after a read of the inverse word on another
   row, so DOUT starts from the level that that read left on it.
   Every input edge was a straight ramp of 0.1 ns. The scalar constraints
   were characterised with such edges and were seen to fail with slower
   ones. */
library (sram10t_8x8_tt) {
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
  nom_temperature : 27;
  operating_conditions (tt) {
    process : 1;
    voltage : 1.2;
    temperature : 27;
  }
  default_operating_conditions : tt;
  lu_table_template (sram10t_8x8_load) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25");
  }
  cell (sram10t_8x8) {
    area : 1284.864;
    interface_timing : true;
    cell_leakage_power : 41.65;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (DIN0) {
      direction : input;
      capacitance : 0.01381;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.267"); }
        fall_constraint (scalar) { values ("0.239"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.258"); }
        fall_constraint (scalar) { values ("-0.230"); }
      }
    }
    pin (DIN1) {
      direction : input;
      capacitance : 0.01381;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.267"); }
        fall_constraint (scalar) { values ("0.239"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.258"); }
        fall_constraint (scalar) { values ("-0.230"); }
      }
    }
    pin (DIN2) {
      direction : input;
      capacitance : 0.01381;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.267"); }
        fall_constraint (scalar) { values ("0.239"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.258"); }
        fall_constraint (scalar) { values ("-0.230"); }
      }
    }
    pin (DIN3) {
      direction : input;
      capacitance : 0.01381;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.267"); }
        fall_constraint (scalar) { values ("0.239"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.258"); }
        fall_constraint (scalar) { values ("-0.230"); }
      }
    }
    pin (DIN4) {
      direction : input;
      capacitance : 0.01381;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.267"); }
        fall_constraint (scalar) { values ("0.239"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.258"); }
        fall_constraint (scalar) { values ("-0.230"); }
      }
    }
    pin (DIN5) {
      direction : input;
      capacitance : 0.01381;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.267"); }
        fall_constraint (scalar) { values ("0.239"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.258"); }
        fall_constraint (scalar) { values ("-0.230"); }
      }
    }
    pin (DIN6) {
      direction : input;
      capacitance : 0.01381;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.267"); }
        fall_constraint (scalar) { values ("0.239"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.258"); }
        fall_constraint (scalar) { values ("-0.230"); }
      }
    }
    pin (DIN7) {
      direction : input;
      capacitance : 0.01381;
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.267"); }
        fall_constraint (scalar) { values ("0.239"); }
      }
      timing () {
        related_pin : "W0 W1 W2 W3 W4 W5 W6 W7";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.258"); }
        fall_constraint (scalar) { values ("-0.230"); }
      }
    }
    pin (DOUT0) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("4.271, 5.065, 6.656, 11.43, 19.38, 27.33, 35.28, 43.24"); }
        rise_transition (sram10t_8x8_load) { values ("8.011, 9.647, 12.92, 22.74, 39.1, 55.47, 71.84, 88.21"); }
        cell_fall (sram10t_8x8_load) { values ("2.79, 3.376, 4.545, 8.046, 13.87, 19.7, 25.53, 31.35"); }
        fall_transition (sram10t_8x8_load) { values ("5.772, 6.992, 9.435, 16.77, 28.99, 41.21, 53.44, 65.66"); }
      }
    }
    pin (DOUT1) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("4.271, 5.065, 6.656, 11.43, 19.38, 27.33, 35.28, 43.24"); }
        rise_transition (sram10t_8x8_load) { values ("8.011, 9.647, 12.92, 22.74, 39.1, 55.47, 71.84, 88.21"); }
        cell_fall (sram10t_8x8_load) { values ("2.79, 3.376, 4.545, 8.046, 13.87, 19.7, 25.53, 31.35"); }
        fall_transition (sram10t_8x8_load) { values ("5.772, 6.992, 9.435, 16.77, 28.99, 41.21, 53.44, 65.66"); }
      }
    }
    pin (DOUT2) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("4.271, 5.065, 6.656, 11.43, 19.38, 27.33, 35.28, 43.24"); }
        rise_transition (sram10t_8x8_load) { values ("8.011, 9.647, 12.92, 22.74, 39.1, 55.47, 71.84, 88.21"); }
        cell_fall (sram10t_8x8_load) { values ("2.79, 3.376, 4.545, 8.046, 13.87, 19.7, 25.53, 31.35"); }
        fall_transition (sram10t_8x8_load) { values ("5.772, 6.992, 9.435, 16.77, 28.99, 41.21, 53.44, 65.66"); }
      }
    }
    pin (DOUT3) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("4.271, 5.065, 6.656, 11.43, 19.38, 27.33, 35.28, 43.24"); }
        rise_transition (sram10t_8x8_load) { values ("8.011, 9.647, 12.92, 22.74, 39.1, 55.47, 71.84, 88.21"); }
        cell_fall (sram10t_8x8_load) { values ("2.79, 3.376, 4.545, 8.046, 13.87, 19.7, 25.53, 31.35"); }
        fall_transition (sram10t_8x8_load) { values ("5.772, 6.992, 9.435, 16.77, 28.99, 41.21, 53.44, 65.66"); }
      }
    }
    pin (DOUT4) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("4.271, 5.065, 6.656, 11.43, 19.38, 27.33, 35.28, 43.24"); }
        rise_transition (sram10t_8x8_load) { values ("8.011, 9.647, 12.92, 22.74, 39.1, 55.47, 71.84, 88.21"); }
        cell_fall (sram10t_8x8_load) { values ("2.79, 3.376, 4.545, 8.046, 13.87, 19.7, 25.53, 31.35"); }
        fall_transition (sram10t_8x8_load) { values ("5.772, 6.992, 9.435, 16.77, 28.99, 41.21, 53.44, 65.66"); }
      }
    }
    pin (DOUT5) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("4.271, 5.065, 6.656, 11.43, 19.38, 27.33, 35.28, 43.24"); }
        rise_transition (sram10t_8x8_load) { values ("8.011, 9.647, 12.92, 22.74, 39.1, 55.47, 71.84, 88.21"); }
        cell_fall (sram10t_8x8_load) { values ("2.79, 3.376, 4.545, 8.046, 13.87, 19.7, 25.53, 31.35"); }
        fall_transition (sram10t_8x8_load) { values ("5.772, 6.992, 9.435, 16.77, 28.99, 41.21, 53.44, 65.66"); }
      }
    }
    pin (DOUT6) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("4.271, 5.065, 6.656, 11.43, 19.38, 27.33, 35.28, 43.24"); }
        rise_transition (sram10t_8x8_load) { values ("8.011, 9.647, 12.92, 22.74, 39.1, 55.47, 71.84, 88.21"); }
        cell_fall (sram10t_8x8_load) { values ("2.79, 3.376, 4.545, 8.046, 13.87, 19.7, 25.53, 31.35"); }
        fall_transition (sram10t_8x8_load) { values ("5.772, 6.992, 9.435, 16.77, 28.99, 41.21, 53.44, 65.66"); }
      }
    }
    pin (DOUT7) {
      direction : output;
      three_state : "!R0 & !R1 & !R2 & !R3 & !R4 & !R5 & !R6 & !R7";
      timing () {
        related_pin : "R0 R1 R2 R3 R4 R5 R6 R7";
        timing_type : three_state_enable;
        timing_sense : non_unate;
        cell_rise (sram10t_8x8_load) { values ("4.271, 5.065, 6.656, 11.43, 19.38, 27.33, 35.28, 43.24"); }
        rise_transition (sram10t_8x8_load) { values ("8.011, 9.647, 12.92, 22.74, 39.1, 55.47, 71.84, 88.21"); }
        cell_fall (sram10t_8x8_load) { values ("2.79, 3.376, 4.545, 8.046, 13.87, 19.7, 25.53, 31.35"); }
        fall_transition (sram10t_8x8_load) { values ("5.772, 6.992, 9.435, 16.77, 28.99, 41.21, 53.44, 65.66"); }
      }
    }
    pin (W0) {
      direction : input;
      capacitance : 0.03259;
      min_pulse_width_high : 0.308;
    }
    pin (WB0) {
      direction : input;
      capacitance : 0.03576;
    }
    pin (R0) {
      direction : input;
      capacitance : 0.057;
    }
    pin (RB0) {
      direction : input;
      capacitance : 0.01552;
    }
    pin (W1) {
      direction : input;
      capacitance : 0.03259;
      min_pulse_width_high : 0.308;
    }
    pin (WB1) {
      direction : input;
      capacitance : 0.03576;
    }
    pin (R1) {
      direction : input;
      capacitance : 0.057;
    }
    pin (RB1) {
      direction : input;
      capacitance : 0.01552;
    }
    pin (W2) {
      direction : input;
      capacitance : 0.03259;
      min_pulse_width_high : 0.308;
    }
    pin (WB2) {
      direction : input;
      capacitance : 0.03576;
    }
    pin (R2) {
      direction : input;
      capacitance : 0.057;
    }
    pin (RB2) {
      direction : input;
      capacitance : 0.01552;
    }
    pin (W3) {
      direction : input;
      capacitance : 0.03259;
      min_pulse_width_high : 0.308;
    }
    pin (WB3) {
      direction : input;
      capacitance : 0.03576;
    }
    pin (R3) {
      direction : input;
      capacitance : 0.057;
    }
    pin (RB3) {
      direction : input;
      capacitance : 0.01552;
    }
    pin (W4) {
      direction : input;
      capacitance : 0.03259;
      min_pulse_width_high : 0.308;
    }
    pin (WB4) {
      direction : input;
      capacitance : 0.03576;
    }
    pin (R4) {
      direction : input;
      capacitance : 0.057;
    }
    pin (RB4) {
      direction : input;
      capacitance : 0.01552;
    }
    pin (W5) {
      direction : input;
      capacitance : 0.03259;
      min_pulse_width_high : 0.308;
    }
    pin (WB5) {
      direction : input;
      capacitance : 0.03576;
    }
    pin (R5) {
      direction : input;
      capacitance : 0.057;
    }
    pin (RB5) {
      direction : input;
      capacitance : 0.01552;
    }
    pin (W6) {
      direction : input;
      capacitance : 0.03259;
      min_pulse_width_high : 0.308;
    }
    pin (WB6) {
      direction : input;
      capacitance : 0.03576;
    }
    pin (R6) {
      direction : input;
      capacitance : 0.057;
    }
    pin (RB6) {
      direction : input;
      capacitance : 0.01552;
    }
    pin (W7) {
      direction : input;
      capacitance : 0.03259;
      min_pulse_width_high : 0.308;
    }
    pin (WB7) {
      direction : input;
      capacitance : 0.03576;
    }
    pin (R7) {
      direction : input;
      capacitance : 0.057;
    }
    pin (RB7) {
      direction : input;
      capacitance : 0.01552;
    }
  }
}
