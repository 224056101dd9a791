* small model library in the kit's layout, for the binding's tests
.lib tt
.param mc_mm_switch=0 mc_pr_switch=0 process_mc_factor=1
.param corner_factor=1
.include "parameters.spice"
.include "wrappers.spice"
.endl tt

.lib ss
.param mc_mm_switch=0 mc_pr_switch=0 process_mc_factor=1
.param corner_factor=1
.param sw_vth0_test_nfet = {0.05*corner_factor}
.param sw_tox = 4.148e-9 sw_tox_ratio = 1
.option scale=1.0u
.include "wrappers.spice"
.endl ss
