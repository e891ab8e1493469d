* the .subckt line of the first clock gate is lost
X0 GCLK CLK VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__sdlclkp_1 CLK GATE SCE VGND VNB VPB VPWR GCLK
X0 GCLK CLK VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
