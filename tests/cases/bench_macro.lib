library (bench_macro_TT_1p8V_100C_lib) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  resistance_unit : "1kohm";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1mW";
  capacitive_load_unit (1, pf);

  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 25;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 75;
  slew_derate_from_library : 0.6;

  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 100;
  default_max_transition : 0.5;

  lu_table_template (CELL_TABLE) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.04");
    index_2 ("0.00189, 0.02689");
  }

  type (data) {
    base_type : array;
    data_type : bit;
    bit_width : 32;
    bit_from : 31;
    bit_to : 0;
  }

  cell (sky130_sram_1kbyte_1rw1r_32x256_8) {
    memory () {
      type : ram;
      address_width : 8;
      word_width : 32;
    }
    area : 386834.4;

    pg_pin (vccd1) {
      voltage_name : VCCD1;
      pg_type : primary_power;
    }
    pg_pin (vssd1) {
      voltage_name : VSSD1;
      pg_type : primary_ground;
    }

    bus (dout0) {
      bus_type : data;
      direction : output;
      pin (dout0[31:0]) {
        timing () {
          related_pin : "clk0";
          timing_type : falling_edge;
          timing_sense : non_unate;
          cell_rise (CELL_TABLE) {
            values ("1.5, 2.5", "3.5, 4.5");
          }
          rise_transition (CELL_TABLE) {
            values ("0.3, 0.8", "0.6, 1.1");
          }
        }
        timing () {
          related_pin : "clk0";
          timing_type : rising_edge;
          timing_sense : non_unate;
          cell_fall (CELL_TABLE) {
            values ("0.9, 1.4", "1.9, 2.4");
          }
          fall_transition (CELL_TABLE) {
            values ("0.2, 0.45", "0.5, 0.75");
          }
        }
      }
    }
    pin (clk0) {
      direction : input;
      clock : true;
    }

    bus (dout1) {
      bus_type : data;
      direction : output;
      pin (dout1[31:0]) {
        timing () {
          related_pin : "clk1";
          timing_type : falling_edge;
          timing_sense : non_unate;
          cell_rise (CELL_TABLE) {
            values ("1.9, 2.9", "3.9, 4.9");
          }
          rise_transition (CELL_TABLE) {
            values ("0.35, 0.85", "0.65, 1.15");
          }
        }
        timing () {
          related_pin : "clk1";
          timing_type : rising_edge;
          timing_sense : non_unate;
          cell_fall (CELL_TABLE) {
            values ("1.1, 1.6", "2.1, 2.6");
          }
          fall_transition (CELL_TABLE) {
            values ("0.15, 0.4", "0.45, 0.7");
          }
        }
      }
    }
    pin (clk1) {
      direction : input;
      clock : true;
    }
  }
}
