magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 10 10
use sky130_sram_1kbyte_1rw1r_32x256_8_port_address  sky130_sram_1kbyte_1rw1r_32x256_8_port_address_0
timestamp 0
transform -1 0 1000 0 1 200
box 0 0 150 400
use sky130_sram_1kbyte_1rw1r_32x256_8_port_address_0  sky130_sram_1kbyte_1rw1r_32x256_8_port_address_0_0
timestamp 0
transform 1 0 0 0 1 200
box 0 0 150 400
use sky130_sram_1kbyte_1rw1r_32x256_8_port_data  sky130_sram_1kbyte_1rw1r_32x256_8_port_data_0
timestamp 0
transform 1 0 200 0 -1 180
box 0 0 600 150
use sky130_sram_1kbyte_1rw1r_32x256_8_port_data_0  sky130_sram_1kbyte_1rw1r_32x256_8_port_data_0_0
timestamp 0
transform 1 0 200 0 1 620
box 0 0 600 150
use sky130_sram_1kbyte_1rw1r_32x256_8_replica_bitcell_array  sky130_sram_1kbyte_1rw1r_32x256_8_replica_bitcell_array_0
timestamp 0
transform 1 0 200 0 1 200
box 0 0 600 400
<< labels >>
rlabel metal1 s 0 0 10 10 4 vdd
<< properties >>
string FIXED_BBOX 0 0 1000 800
<< end >>
