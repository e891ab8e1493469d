* second review case 4: short CLK high pulses into dlclkp_4 at tt_027C_1v80 (PDK_ROOT stands for the kit root)
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.option method=gear reltol=1e-3 trtol=0.15
vpwr VPWR 0 1.8
vgnd VGND 0 0
vgate GATE 0 1.8
vclk CLK 0 PULSE(0 1.8 1n 20p 20p 50p 10n)
x1 CLK GATE VGND VGND VPWR VPWR GCLK sky130_fd_sc_hd__dlclkp_4
c1 GCLK 0 5f
.control
alter @vclk[pulse] = [ 0 1.8 1n 20p 20p 20p 10n ]
tran 1p 3n 0 10p
meas tran peak MAX v(GCLK) FROM=0.9n TO=2.9n
meas tran late FIND v(GCLK) AT=2.9n
alter @vclk[pulse] = [ 0 1.8 1n 20p 20p 40p 10n ]
tran 1p 3n 0 10p
meas tran peak MAX v(GCLK) FROM=0.9n TO=2.9n
meas tran late FIND v(GCLK) AT=2.9n
alter @vclk[pulse] = [ 0 1.8 1n 20p 20p 60p 10n ]
tran 1p 3n 0 10p
meas tran peak MAX v(GCLK) FROM=0.9n TO=2.9n
meas tran late FIND v(GCLK) AT=2.9n
alter @vclk[pulse] = [ 0 1.8 1n 20p 20p 80p 10n ]
tran 1p 3n 0 10p
meas tran peak MAX v(GCLK) FROM=0.9n TO=2.9n
meas tran late FIND v(GCLK) AT=2.9n
alter @vclk[pulse] = [ 0 1.8 1n 20p 20p 120p 10n ]
tran 1p 3n 0 10p
meas tran peak MAX v(GCLK) FROM=0.9n TO=2.9n
meas tran late FIND v(GCLK) AT=2.9n
.endc
.end
