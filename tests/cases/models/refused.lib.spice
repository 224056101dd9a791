* sections that the binding refuses, each beside one it reads
.lib tt
.param mc_mm_switch=0 mc_pr_switch=0 process_mc_factor=1
.option scale=1.0u
.include "refused.spice"
.endl tt

.lib no_scale
.param mc_mm_switch=0
.include "refused.spice"
.endl no_scale

.lib two_scales
.param mc_mm_switch=0
.option scale=1.0u
.options scale=1.0n
.include "refused.spice"
.endl two_scales

.lib same_scale_twice
.param mc_mm_switch=0
.option scale=1.0u
.options scale=1.0u
.include "refused.spice"
.endl same_scale_twice

.lib include_cycle
.param mc_mm_switch=0
.option scale=1.0u
.include "cycle_a.spice"
.endl include_cycle
