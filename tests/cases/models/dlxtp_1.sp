
* SUPPLIES AND INPUTS
vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vgate GATE 0 PULSE(0 {vdd} 1n 50p 50p 2n 6n)
vd D 0 PULSE(0 {vdd} 2n 50p 50p 5n 12n)
xdut D GATE VGND VGND VPWR VPWR Q sky130_fd_sc_hd__dlxtp_1
cload Q 0 5f

.control
set noaskquit
set filetype=binary
tran 10p 12n 0 100p
write dlxtp_1.raw
meas tran d_to_q TRIG v(d) VAL=$half RISE=1 TARG v(q) VAL=$half RISE=1
meas tran gate_to_q TRIG v(gate) VAL=$half RISE=2 TARG v(q) VAL=$half FALL=LAST
meas tran q_held FIND v(q) AT=5n
meas tran supply_charge INTEG i(vpwr) FROM=0 TO=12n
.endc
.end
