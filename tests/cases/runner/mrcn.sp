* poly resistor whose value is set in a dropped file
$models
v1 in 0 1
r1 in 0 mrcn w=1 l=1

.control
tran 10p 1n
meas tran iin FIND i(v1) AT=0.5n
.endc
.end
