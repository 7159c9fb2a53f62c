module ifk_ll__dlclkn_1 (
    GCLK,
    CLK,
    GATE,
    VPWR,
    VGND,
    VPB,
    VNB
);

    output GCLK;
    input  CLK;
    input  GATE;
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;

    reg enable;

    always @* begin
        if (CLK)
            enable = GATE;
    end

    assign GCLK = CLK | !enable;

endmodule
