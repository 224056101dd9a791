library (tiny_macro_2x4_TT_1p5V_30C_lib) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  resistance_unit : "1kohm";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);

  input_threshold_pct_rise : 45.0;
  input_threshold_pct_fall : 55.0;
  output_threshold_pct_rise : 40.0;
  output_threshold_pct_fall : 60.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 25.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 75.0;
  slew_derate_from_library : 0.8;

  nom_process : 1.0;
  nom_voltage : 1.5;
  nom_temperature : 30;
  default_input_pin_cap : 2.0;
  default_output_pin_cap : 0.0;
  default_max_transition : 0.7;
  default_connection_class : universal;

  operating_conditions (OC) {
    process : 1.0;
    voltage : 1.5;
    temperature : 30;
  }
  default_operating_conditions : OC;
  voltage_map (VPWR, 1.5);
  voltage_map (VGND, 0);

  lu_table_template (DELAY_GRID) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.002, 0.02, 0.2");
  }
  lu_table_template (CHECK_GRID) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1");
    index_2 ("0.01, 0.1");
  }

  type (word) {
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 3;
    bit_to : 0;
  }
  type (row) {
    base_type : array;
    data_type : bit;
    bit_width : 1;
    bit_from : 0;
    bit_to : 0;
  }

  cell (tiny_macro_2x4) {
    memory () {
      type : ram;
      address_width : 1;
      word_width : 4;
    }
    interface_timing : true;
    dont_use : true;
    dont_touch : true;
    area : 1234.5;

    pg_pin (vpwr) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (vgnd) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }

    bus (d) {
      bus_type : word;
      direction : input;
      capacitance : 0.004;
      memory_write () {
        address : a;
        clocked_on : ck;
      }
      pin (d[3:0]) {
        timing () {
          timing_type : setup_rising;
          related_pin : "ck";
          rise_constraint (CHECK_GRID) {
            values ("0.21, 0.22", "0.23, 0.24");
          }
          fall_constraint (CHECK_GRID) {
            values ("0.25, 0.26", "0.27, 0.28");
          }
        }
      }
    }
    bus (a) {
      bus_type : row;
      direction : input;
      max_transition : 0.1;
      pin (a[0:0]) {
      }
    }
    bus (q) {
      bus_type : word;
      direction : output;
      memory_read () {
        address : a;
      }
      pin (q[3:0]) {
        timing () {
          related_pin : "ck";
          timing_type : falling_edge;
          timing_sense : non_unate;
          cell_rise (DELAY_GRID) {
            values ("1.1, 1.2, 1.3", "1.4, 1.5, 1.6");
          }
          rise_transition (DELAY_GRID) {
            values ("0.11, 0.12, 0.13", "0.14, 0.15, 0.16");
          }
        }
        timing () {
          related_pin : "ck";
          timing_type : rising_edge;
          timing_sense : non_unate;
          cell_fall (DELAY_GRID) {
            values ("0.7, 0.8, 0.9", "1.0, 1.1, 1.2");
          }
          fall_transition (DELAY_GRID) {
            index_2 ("0.003, 0.03, 0.3");
            values ("0.07, 0.08, 0.09", "0.1, 0.11, 0.12");
          }
        }
      }
    }
    pin (ready) {
      direction : output;
      timing () {
        related_pin : "ck";
        timing_type : falling_edge;
        cell_rise (DELAY_GRID) {
          values ("2.1, 2.2, 2.3", "2.4, 2.5, 2.6");
        }
      }
      timing () {
        related_pin : "ck";
        timing_type : rising_edge;
        cell_rise (DELAY_GRID) {
          values ("3.1, 3.2, 3.3", "3.4, 3.5, 3.6");
        }
      }
    }
    pin (ce) {
      direction : input;
    }
    pin (ck) {
      clock : true;
      direction : input;
      timing () {
        related_pin : "ck";
        timing_type : minimum_period;
        rise_constraint (scalar) {
          values ("4.5");
        }
      }
    }
  }
}
