* includes cycle_a.spice, which includes this file
.include "cycle_a.spice"
