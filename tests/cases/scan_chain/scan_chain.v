module scan_chain (CLK, GATE, SCE, SCD, TE_B, D0, D1, Q0, Q1, SO);
  input CLK, GATE, SCE, SCD, TE_B;
  input [7:0] D0, D1;
  output [7:0] Q0, Q1;
  output SO;
  wire shift;

  drubank_flop8 first (.CLK(CLK), .GATE(GATE), .SCE(SCE), .SCD(SCD), .D(D0), .TE_B(TE_B), .Q(Q0), .SO(shift));
  drubank_flop8 second (.CLK(CLK), .GATE(GATE), .SCE(SCE), .SCD(shift), .D(D1), .TE_B(TE_B), .Q(Q1), .SO(SO));
endmodule
