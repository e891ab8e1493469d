* rc ramp measured twice under one name
v1 in 0 PWL(0 0 1n 1)
r1 in out 1k
c1 out 0 1p

.control
tran 10p 5n
meas tran vout FIND v(out) AT=4n
meas tran vout FIND v(out) AT=2n
.endc
.end
