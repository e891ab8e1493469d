// Bank of eight scan flops on the raw clock with three-state outputs.
`default_nettype none

module drubank_flop8_ungated (
    input  wire       CLK,
    input  wire       SCE,
    input  wire       SCD,
    input  wire [7:0] D,
    input  wire       TE_B,
    output wire [7:0] Q,
    output wire       SO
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

    // SCAN FLOPS
    always @(posedge CLK)
        stored <= SCE ? {stored[6:0], SCD} : D;

    // OUTPUTS
    assign Q  = TE_B ? 8'bz : stored;
    assign SO = stored[7];

endmodule

`default_nettype wire
