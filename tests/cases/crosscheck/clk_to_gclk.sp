* sky130_fd_sc_hd__sdlclkp_1 CLK to GCLK, second simulation at four times tighter tolerances
.lib {models} tt
.include {cells}
.temp 27
.option method=gear reltol=3.125e-5 trtol=0.0047

* SUPPLIES AND ENABLE
vpwr VPWR 0 1.8
vgnd VGND 0 0
vgate GATE 0 1.8
vsce SCE 0 0

* CLOCK EDGES AND LOAD
vclk CLK 0 PWL(0 0 {rise_start} 0 {rise_end} 1.8 {fall_start} 1.8 {fall_end} 0)
cload GCLK 0 {load}
x1 CLK GATE SCE VGND VGND VPWR VPWR GCLK sky130_fd_sc_hd__sdlclkp_1

.tran 2.5p {stop} 0 25p

* MEASURES
.measure tran cell_rise TRIG v(CLK) VAL={input_rise} RISE=1 TARG v(GCLK) VAL={output_rise} RISE=1
.measure tran cell_fall TRIG v(CLK) VAL={input_fall} FALL=1 TARG v(GCLK) VAL={output_fall} FALL=1
.measure tran rise_transition TRIG v(GCLK) VAL={lower_rise} RISE=1 TARG v(GCLK) VAL={upper_rise} RISE=1
.measure tran fall_transition TRIG v(GCLK) VAL={upper_fall} FALL=1 TARG v(GCLK) VAL={lower_fall} FALL=1
.end
