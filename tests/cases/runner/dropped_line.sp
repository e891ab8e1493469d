* rc ramp with a resistor line that has no value
v1 in 0 PWL(0 0 1n 1)
r1 in out 1k
r2 out 0
c1 out 0 1p

.control
tran 10p 5n
meas tran vout FIND v(out) AT=4n
.endc
.end
