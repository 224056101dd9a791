library (sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_100C_lib) {
  comment : "written by ixcor from ngspice runs, run TT_1p8V_100C-held-20261221";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  resistance_unit : "1kohm";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1mW";
  capacitive_load_unit (1, pf);

  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;

  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 100;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_input_pin_cap : 1;
  default_inout_pin_cap : 1;
  default_output_pin_cap : 0;
  default_max_transition : 0.5;
  default_fanout_load : 1;
  default_max_fanout : 4;
  default_connection_class : universal;

  operating_conditions (TT_1p8V_100C) {
    process : 1;
    voltage : 1.8;
    temperature : 100;
  }
  default_operating_conditions : TT_1p8V_100C;
  voltage_map (VCCD1, 1.8);
  voltage_map (VSSD1, 0);

  lu_table_template (CELL_TABLE) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.00125, 0.005, 0.04");
    index_2 ("0.0017225, 0.00689, 0.02756");
  }
  lu_table_template (CONSTRAINT_TABLE) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.00125, 0.005, 0.04");
    index_2 ("0.00125, 0.005, 0.04");
  }
  type (data) {
    base_type : array;
    data_type : bit;
    bit_width : 32;
    bit_from : 31;
    bit_to : 0;
  }
  type (addr) {
    base_type : array;
    data_type : bit;
    bit_width : 8;
    bit_from : 7;
    bit_to : 0;
  }
  type (wmask) {
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 3;
    bit_to : 0;
  }

  cell (sky130_sram_1kbyte_1rw1r_32x256_8) {
    area : 190712.55;
    interface_timing : true;
    dont_use : true;
    dont_touch : true;
    map_only : true;
    memory () {
      type : ram;
      address_width : 8;
      word_width : 32;
    }
    pg_pin (vccd1) {
      voltage_name : VCCD1;
      pg_type : primary_power;
    }
    pg_pin (vssd1) {
      voltage_name : VSSD1;
      pg_type : primary_ground;
    }

    bus (din0) {
      bus_type : data;
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      capacitance : 0.00499171;
      memory_write () {
        address : addr0;
        clocked_on : clk0;
      }
    }

    bus (dout0) {
      bus_type : data;
      direction : output;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      memory_read () {
        address : addr0;
      }
    }

    bus (addr0) {
      bus_type : addr;
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      capacitance : 0.00499171;
      max_transition : 0.04;
    }

    bus (wmask0) {
      bus_type : wmask;
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      capacitance : 0.00499171;
      max_transition : 0.04;
    }

    pin (csb0) {
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      capacitance : 0.00499171;
    }

    pin (web0) {
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      capacitance : 0.00499171;
    }

    pin (clk0) {
      direction : input;
      clock : true;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      capacitance : 0.00190977;
      timing () {
        related_pin : "clk0";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("4.9");
        }
        fall_constraint (scalar) {
          values ("4.9");
        }
      }
      timing () {
        related_pin : "clk0";
        timing_type : minimum_period;
        rise_constraint (scalar) {
          values ("9.8");
        }
        fall_constraint (scalar) {
          values ("9.8");
        }
      }
    }

    bus (dout1) {
      bus_type : data;
      direction : output;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      memory_read () {
        address : addr1;
      }
      pin (dout1[31:0]) {
        timing () {
          related_pin : "clk1";
          timing_type : rising_edge;
          timing_sense : non_unate;
          cell_fall (CELL_TABLE) {
            values ("1.37339, 1.44624, 1.66521", \
                    "1.37372, 1.44648, 1.66501", \
                    "1.3805, 1.45251, 1.66702");
          }
          fall_transition (CELL_TABLE) {
            values ("0.117556, 0.217737, 0.559118", \
                    "0.117377, 0.217335, 0.557379", \
                    "0.115737, 0.213793, 0.541951");
          }
        }
      }
    }

    bus (addr1) {
      bus_type : addr;
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      capacitance : 0.00499171;
      max_transition : 0.04;
    }

    pin (csb1) {
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      capacitance : 0.00499171;
    }

    pin (clk1) {
      direction : input;
      clock : true;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      capacitance : 0.00190977;
      timing () {
        related_pin : "clk1";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("4.9");
        }
        fall_constraint (scalar) {
          values ("4.9");
        }
      }
      timing () {
        related_pin : "clk1";
        timing_type : minimum_period;
        rise_constraint (scalar) {
          values ("9.8");
        }
        fall_constraint (scalar) {
          values ("9.8");
        }
      }
    }
  }
}
