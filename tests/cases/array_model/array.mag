magic
tech sky130A
magscale 1 2
timestamp 1756970231
use sky130_fd_bd_sram__openram_dp_cell_1  cell_r0_c0
timestamp 1756970231
transform 1 0 0 0 1 0
box -42 -105 650 421
use sky130_fd_bd_sram__openram_dp_cell_1  cell_r0_c1
timestamp 1756970231
transform -1 0 1248 0 1 0
box -42 -105 650 421
use sky130_fd_bd_sram__openram_dp_cell_1  cell_r1_c0
timestamp 1756970231
transform 1 0 0 0 -1 790
box -42 -105 650 421
use sky130_fd_bd_sram__openram_dp_cell_1  cell_r1_c1
timestamp 1756970231
transform -1 0 1248 0 -1 790
box -42 -105 650 421
<< end >>
