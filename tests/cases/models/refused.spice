* devices that the binding refuses, each beside one that it binds
.subckt test_nf1 d g s b
.param l = 1 w = 1 nf = 1
Mtest_nf1 d g s b test_plain l = {l} w = {w} nf = {nf}
.model test_plain.0 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1.0e-6 wmin = 4.2e-7 wmax = 7.0e-6
+ version = 4.5 vth0 = 0.5
.ends test_nf1

.subckt test_nf2 d g s b
.param l = 1 w = 1 nf = 2
Mtest_nf2 d g s b test_plain l = {l} w = {w} nf = {nf}
.model test_plain.0 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1.0e-6 wmin = 4.2e-7 wmax = 7.0e-6
+ version = 4.5 vth0 = 0.5
.ends test_nf2

.subckt test_pair d g s b
.param l = 1 w = 1
Mfirst d g s b test_plain l = {l} w = {w}
Msecond d g s b test_plain l = {l} w = {w}
.model test_plain.0 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1.0e-6 wmin = 4.2e-7 wmax = 7.0e-6
+ version = 4.5 vth0 = 0.5
.ends test_pair

.subckt test_unbinned d g s b
.param l = 1 w = 1
Mtest_unbinned d g s b test_open l = {l} w = {w}
.model test_open.0 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1.0e-6 wmin = 4.2e-7 wmax = 7.0e-6
+ version = 4.5 vth0 = 0.5
.model test_open.1 nmos
+ level = 54 lmin = 1.5e-7 lmax = 1.0e-6 wmin = 7.0e-6
+ version = 4.5 vth0 = 0.45
.ends test_unbinned
