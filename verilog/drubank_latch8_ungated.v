// Bank of eight latches transparent while the raw clock is high, with three-state outputs.
`default_nettype none

module drubank_latch8_ungated (
    input  wire       CLK,
    input  wire [7:0] D,
    input  wire       TE_B,
    output wire [7:0] Q
`ifdef USE_POWER_PINS
    ,
    input  wire       VPWR,
    input  wire       VGND,
    input  wire       VPB,
    input  wire       VNB
`endif
);

`ifndef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    reg [7:0] stored;

    // DATA LATCHES
    always @(CLK or D)
        if (CLK)
            stored <= D;

    // OUTPUTS
    assign Q = TE_B ? 8'bz : stored;

endmodule

`default_nettype wire
