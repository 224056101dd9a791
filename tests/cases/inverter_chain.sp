* two buffers of two inverters each, written the way the kit writes them
* mixed case on purpose

.SUBCKT inv A Z VDD GND
Xp Z A VDD VDD sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
+ m=1
Xn Z A GND GND sky130_fd_pr__nfet_01v8
* a comment between a line and its continuation
+ W=0.74
+ L=0.15 m=1
.ENDS inv

.subckt buffer in out vdd gnd size=1
Xfirst in mid vdd gnd inv
Xsecond mid out VDD gnd INV
.ends buffer

.SUBCKT chain A Y VDD GND
xb0 a n1 vdd gnd buffer $ first stage
xb1 n1 y
+ vdd gnd buffer
.ENDS chain
.end
