* dlclkp_4 GATE charge after a rising edge with CLK low, from 3 ns to 1 ms at tt_027C_1v80 (PDK_ROOT stands for the kit root)
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.option method=gear reltol=1.25e-4 trtol=0.01875
vpwr VPWR 0 1.8
vgnd VGND 0 0
vclk CLK 0 0
vgate GATE 0 PWL(0 0 1n 0 1.1667n 1.8)
x1 CLK GATE VGND VGND VPWR VPWR GCLK sky130_fd_sc_hd__dlclkp_4

* CHARGE INTO GATE
fcharge 0 charge vgate 1
ccharge charge 0 1
.ic v(charge)=0

.control
set noaskquit
tran 10p 1m 0 10u
* the window of the capacitance bench ends 3 ns after the ramp
meas tran charge_window FIND v(charge) AT=4.1667n
meas tran charge_100n FIND v(charge) AT=100n
meas tran charge_1u FIND v(charge) AT=1u
meas tran charge_10u FIND v(charge) AT=10u
meas tran charge_1m FIND v(charge) AT=1m
* node between the GATE pfet and the input transmission gate, which passes a low
meas tran node_window FIND v(x1.a_381_369#) AT=4.1667n
meas tran node_1m FIND v(x1.a_381_369#) AT=1m
.endc
.end
