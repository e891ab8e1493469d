* two clock gates cut down to a few devices
.SUBCKT sky130_fd_sc_hd__dlclkp_4 CLK GATE VGND VNB VPB VPWR GCLK
X0 GCLK CLK VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 GCLK GATE VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ENDS

.subckt sky130_fd_sc_hd__sdlclkp_1 CLK GATE SCE VGND VNB VPB VPWR GCLK
X0 GCLK CLK VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 GCLK SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
