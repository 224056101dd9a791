rc low-pass driven by a 1 us ramp
vin in 0 pwl(0 0 1u 1 20u 1)
r1 in out 1k
c1 out 0 1n

* binary output even when SPICE_ASCIIRAWFILE is set
.options filetype=binary

.op
.tran 10n 6u 0 10n
.save v(in) v(out)
.end
