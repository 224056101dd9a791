* one device kind with two bins by width
.subckt test_nfet d g s b mult=1
+
.param l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ swx_vth = {sw_vth0_test_nfet+MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ swx_nrds = {89.1*nf/w+443.5}
Mtest_nfet d g s b test_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd} nrs = {nrs} nf = {nf}
+ delvto = {swx_vth*(0.008*8/l+0.992)}
.model test_model.0 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1.0e-6 wmin = 4.2e-7 wmax = 1.0e-6
+ version = 4.5 toxe = {4.148e-9*sw_tox_ratio} rsh = {swx_nrds} vth0 = 0.5
.model test_model.1 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1.0e-6 wmin = 1.0e-6 wmax = 7.0e-6
+ version = 4.5 toxe = {4.148e-9*sw_tox_ratio} rsh = {swx_nrds} vth0 = 0.45
.ends test_nfet
