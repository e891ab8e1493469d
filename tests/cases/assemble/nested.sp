* the first .ends is lost, so the second clock gate opens inside the first
.subckt sky130_fd_sc_hd__sdlclkp_1 CLK GATE SCE VGND VNB VPB VPWR GCLK
X0 GCLK CLK VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u

.subckt sky130_fd_sc_hd__dlclkp_4 CLK GATE VGND VNB VPB VPWR GCLK
X0 GCLK CLK VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
