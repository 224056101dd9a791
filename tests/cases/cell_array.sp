* a 2x2 array of cells on shared bit lines with one word-line driver a row

.subckt cell bl br wl vdd gnd
xa bl wl q gnd sky130_fd_pr__nfet_01v8 w=0.21 l=0.15 m=1
xb br wl qb gnd sky130_fd_pr__nfet_01v8 w=0.21 l=0.15 m=1
xup q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.14 l=0.15 m=1
xdown q qb gnd gnd sky130_fd_pr__nfet_01v8 w=0.21 l=0.15 m=1
xup_bar qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.14 l=0.15 m=1
xdown_bar qb q gnd gnd sky130_fd_pr__nfet_01v8 w=0.21 l=0.15 m=1
.ends

.subckt driver in wl vdd gnd
xp wl in vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 m=1
xn wl in gnd gnd sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 m=1
.ends

.subckt array bl[0] br[0] bl[1] br[1] in0 in1 vccd1 vssd1
xd0 in0 wl0 vccd1 vssd1 driver
xd1 in1 wl1 vccd1 vssd1 driver
xc_r0_c0 bl[0] br[0] wl0 vccd1 vssd1 cell
xc_r0_c1 bl[1] br[1] wl0 vccd1 vssd1 cell
xc_r1_c0 bl[0] br[0] wl1 vccd1 vssd1 cell
xc_r1_c1 bl[1] br[1] wl1 vccd1 vssd1 cell
.ends
