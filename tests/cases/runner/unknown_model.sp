* rc ramp with an element letter that has no model
v1 in 0 PWL(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
y1 out 0 1k

.control
tran 10p 5n
meas tran vout FIND v(out) AT=4n
.endc
.end
