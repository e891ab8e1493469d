* sky130_fd_sc_hd__sdlclkp_1 CLK input admittance, small signal over the CLK level with the gate closed
.lib {models} tt
.include {cells}
.temp 27

* SUPPLIES AND SIDE INPUTS
vpwr VPWR 0 1.8
vgnd VGND 0 0
vgate GATE 0 0
vsce SCE 0 0

* CLOCK BIAS AND SMALL SIGNAL
vclk CLK 0 dc 0 ac 1
x1 CLK GATE SCE VGND VGND VPWR VPWR GCLK sky130_fd_sc_hd__sdlclkp_1

* the latch holds with CLK high, so the operating point is steered to the stored zero
.nodeset v(x1.a_464_315#)=0

.control
set noaskquit
set numdgt=10
{sweep}
.endc
.end
