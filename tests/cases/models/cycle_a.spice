* includes cycle_b.spice, which includes this file
.include "cycle_b.spice"
