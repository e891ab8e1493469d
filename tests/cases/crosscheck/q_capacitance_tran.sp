* drubank_latch8 Q[0] charge over a ramp up and down with TE_B high and every bit stored 1
.lib {models} tt
.include {cells}
.include {bank}
.temp 27
.option method=gear reltol=1e-5 trtol=0.005

* SUPPLIES AND CONTROLS
vpwr VPWR 0 1.8
vgnd VGND 0 0
vclk CLK 0 1.8
vgate GATE 0 1.8
vdata DATA 0 1.8
vteb TE_B 0 1.8
vidle IDLE 0 0

* Q[0] RAMP
vq0 Q0 0 PWL(0 0 {rise_start} 0 {rise_end} 1.8 {fall_start} 1.8 {fall_end} 0 {stop} 0)
x1 CLK GATE DATA DATA DATA DATA DATA DATA DATA DATA TE_B IDLE IDLE IDLE IDLE IDLE IDLE IDLE Q0 VPWR VGND VPWR VGND drubank_latch8

* The dlclkp_4 latch holds while CLK is high, so its node is steered to the open gate. The gated clock
* then opens every dlxtp_1, and each stored bit follows DATA.
.nodeset v(x1.xgate.a_627_153#)=1.8

* CHARGE INTO Q[0]
fcharge 0 charge vq0 1
ccharge charge 0 1
.ic v(charge)=0

.control
set noaskquit
tran 1p {stop} 0 10p
meas tran charge_rise_from FIND v(charge) AT={rise_from}
meas tran charge_rise_to FIND v(charge) AT={fall_start}
meas tran charge_fall_from FIND v(charge) AT={fall_start}
meas tran charge_fall_to FIND v(charge) AT={fall_to}
meas tran stored_low MIN v(x1.stored0)
.endc
.end
