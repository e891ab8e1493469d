* rc ramp with one measure that never triggers
v1 in 0 PWL(0 0 1n 1)
r1 in out 1k
c1 out 0 1p

.control
tran 10p 5n
meas tran vout FIND v(out) AT=4n
meas tran never WHEN v(out)=5 RISE=1
meas tran vin FIND v(in) AT=4n
.endc
.end
