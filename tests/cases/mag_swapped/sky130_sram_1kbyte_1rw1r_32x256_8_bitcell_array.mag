magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 400 4
<< labels >>
rlabel metal1 s 0 0 400 4 4 gnd
rlabel metal2 s 0 230 400 238 4 wl_0_2
rlabel metal2 s 0 260 400 268 4 wl_1_2
rlabel metal2 s 0 130 400 138 4 wl_0_1
rlabel metal2 s 0 160 400 168 4 wl_1_1
rlabel metal2 s 0 30 400 38 4 wl_0_0
rlabel metal2 s 0 60 400 68 4 wl_1_0
rlabel metal1 s 20 0 26 300 4 bl_0_0
rlabel metal1 s 70 0 76 300 4 bl_1_0
rlabel metal1 s 120 0 126 300 4 bl_0_1
rlabel metal1 s 170 0 176 300 4 bl_1_1
rlabel metal1 s 220 0 226 300 4 bl_0_2
rlabel metal1 s 270 0 276 300 4 bl_1_2
rlabel metal1 s 320 0 326 300 4 bl_0_3
rlabel metal1 s 370 0 376 300 4 bl_1_3
<< end >>
