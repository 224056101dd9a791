magic
tech sky130A
magscale 1 2
timestamp 0
use sky130_sram_1kbyte_1rw1r_32x256_8_bitcell_array  sky130_sram_1kbyte_1rw1r_32x256_8_bitcell_array_0
timestamp 0
transform 1 0 50 0 1 20
box 0 0 400 300
<< end >>
