* rc ramp that quits with status 3 after a clean measure
v1 in 0 PWL(0 0 1n 1)
r1 in out 1k
c1 out 0 1p

.control
tran 10p 5n
meas tran vout FIND v(out) AT=4n
quit 3
.endc
.end
