* sky130_fd_sc_hd__sdlclkp_1 CLK to GCLK with the supply current written out
.lib {models} tt
.include {cells}
.temp 27
.option method=gear reltol={reltol} trtol={trtol}

* SUPPLIES AND ENABLE
vpwr VPWR 0 1.8
vgnd VGND 0 0
vgate GATE 0 1.8
vsce SCE 0 0

* CLOCK AND LOAD
vclk CLK 0 PULSE(0 1.8 {start} {ramp} {ramp} {width} {period})
cload GCLK 0 {load}
x1 CLK GATE SCE VGND VGND VPWR VPWR GCLK sky130_fd_sc_hd__sdlclkp_1

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {tstep} {stop} 0 {tmax}
wrdata {waveform} i(vpwr)
.endc
.end
