* rc ramp loaded by a subcircuit that is never defined
v1 in 0 PWL(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
x1 out 0 load

.control
tran 10p 5n
meas tran vout FIND v(out) AT=4n
.endc
.end
