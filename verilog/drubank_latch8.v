// Clock-gated bank of eight transparent-high latches with three-state outputs.
`default_nettype none

module drubank_latch8 (
    input  wire       CLK,
    input  wire       GATE,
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

    reg        enable;
    reg  [7:0] stored;
    wire       gated_clock;

    // CLOCK GATE
    always @(CLK or GATE)
        if (!CLK)
            enable <= GATE;

    assign gated_clock = CLK & enable;

    // DATA LATCHES
    always @(gated_clock or D)
        if (gated_clock)
            stored <= D;

    // OUTPUTS
    assign Q = TE_B ? 8'bz : stored;

endmodule

`default_nettype wire
