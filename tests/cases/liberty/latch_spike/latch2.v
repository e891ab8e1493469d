module latch2_top (clk, gate, te_b, d, q);
  input clk, gate, te_b;
  input [1:0] d;
  output [1:0] q;

  latch2 bank (.CLK(clk), .GATE(gate), .TE_B(te_b), .D(d), .Q(q));
endmodule
