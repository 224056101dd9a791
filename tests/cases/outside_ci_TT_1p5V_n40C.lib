library (sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p5V_n40C_lib) {
  comment : "test input of ixcor check: the cell, its pins and the corner's conditions, no measured figure";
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
  nom_voltage : 1.5;
  nom_temperature : -40;
  default_max_transition : 0.5;

  operating_conditions (TT_1p5V_n40C) {
    process : 1;
    voltage : 1.5;
    temperature : -40;
  }
  default_operating_conditions : TT_1p5V_n40C;
  voltage_map (VCCD1, 1.5);
  voltage_map (VSSD1, 0);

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
    }
    bus (dout0) {
      bus_type : data;
      direction : output;
    }
    bus (addr0) {
      bus_type : addr;
      direction : input;
    }
    bus (wmask0) {
      bus_type : wmask;
      direction : input;
    }
    pin (csb0) {
      direction : input;
    }
    pin (web0) {
      direction : input;
    }
    pin (clk0) {
      direction : input;
      clock : true;
    }

    bus (dout1) {
      bus_type : data;
      direction : output;
    }
    bus (addr1) {
      bus_type : addr;
      direction : input;
    }
    pin (csb1) {
      direction : input;
    }
    pin (clk1) {
      direction : input;
      clock : true;
    }
  }
}
