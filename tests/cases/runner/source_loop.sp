* two sources in parallel at different voltages
v1 in 0 1
v2 in 0 2
r1 in 0 1k

.control
tran 10p 1n
meas tran vin FIND v(in) AT=0.5n
.endc
.end
