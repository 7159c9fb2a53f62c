module ifk_ll__dlclkrp_1 (
    GCLK,
    CLK,
    GATE,
    RESET_B,
    VPWR,
    VGND,
    VPB,
    VNB
);

    output GCLK;
    input  CLK;
    input  GATE;
    input  RESET_B;
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;

    reg enable;

    always @* begin
        if (!CLK)
            enable = GATE & RESET_B;
    end

    assign GCLK = CLK & enable;

endmodule
