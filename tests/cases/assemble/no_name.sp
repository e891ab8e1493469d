* the name and ports of the clock gate are lost from its .subckt line
.subckt
X0 GCLK CLK VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
