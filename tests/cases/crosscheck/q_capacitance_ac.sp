* drubank_latch8 Q[0] admittance with TE_B high and every bit stored 1, small signal over the Q[0] level
.lib {models} tt
.include {cells}
.include {bank}
.temp 27

* SUPPLIES AND CONTROLS
vpwr VPWR 0 1.8
vgnd VGND 0 0
vclk CLK 0 1.8
vgate GATE 0 1.8
vdata DATA 0 1.8
vteb TE_B 0 1.8
vidle IDLE 0 0

* Q[0] BIAS AND SMALL SIGNAL
vq0 Q0 0 dc 0 ac 1
x1 CLK GATE DATA DATA DATA DATA DATA DATA DATA DATA TE_B IDLE IDLE IDLE IDLE IDLE IDLE IDLE Q0 VPWR VGND VPWR VGND drubank_latch8

* The dlclkp_4 latch holds while CLK is high, so its node is steered to the open gate. The gated clock
* then opens every dlxtp_1, and each stored bit follows DATA.
.nodeset v(x1.xgate.a_627_153#)=1.8

.control
set noaskquit
set numdgt=10
{sweep}
.endc
.end
