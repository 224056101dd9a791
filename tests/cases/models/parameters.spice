* parameters of the tt section
.param sw_vth0_test_nfet = {0.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)
.param
+ sw_tox = 4.148E-09  ; gate oxide
+ sw_tox_ratio = {sw_tox/4.148e-9}
.option scale=1.0u
.options parser scale=1.0u
