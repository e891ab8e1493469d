// Clock-gated bank of eight scan flops with three-state outputs.
`timescale 1ns / 1ps
`default_nettype none

module drubank_flop8 (
    input  wire       CLK,
    input  wire       GATE,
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

    reg        enable;
    reg  [7:0] stored;
    wire       gated_clock;

    // CLOCK GATE
    always @(CLK or GATE or SCE)
        if (!CLK)
            enable <= GATE | SCE;

    assign gated_clock = CLK & enable;

    // SCAN FLOPS
    always @(posedge gated_clock)
        stored <= SCE ? {stored[6:0], SCD} : D;

    // OUTPUTS
    assign Q  = TE_B ? 8'bz : stored;
    assign SO = stored[7];

    // CLK ARCS AT 122 PS AND 8.313 FF, WORST BIT
    /* verilator lint_off SPECIFYIGN */
    specify
        (CLK *> Q) = (0.5435, 0.5015);
        (CLK => SO) = (0.5431, 0.5015);
    endspecify
    /* verilator lint_on SPECIFYIGN */

endmodule

`default_nettype wire
