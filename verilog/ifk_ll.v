// written by cellchar from build/lib/ifk_ll__tt_025C_1v80.lib
`timescale 1ns/1ps

module ifk_ll__dlrtp_1 (
    Q,
    D,
    GATE,
    RESET_B,
    VPWR,
    VGND,
    VPB,
    VNB
);

    output Q;
    input  D;
    input  GATE;
    input  RESET_B;
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;

    reg state;

    always @* begin
        if (!RESET_B)
            state = 1'b0;
        else if (GATE)
            state = D;
    end

    assign Q = state;

    specify
        (posedge GATE => (Q +: D)) = (0.3011, 0.5418);
        (D => Q) = (0.3136, 0.5637);
        (RESET_B => Q) = (0.3227, 0.3533);
        $setuphold(negedge GATE, posedge D, 0.2000, -0.1520);
        $setuphold(negedge GATE, negedge D, 0.4640, -0.3520);
        $recrem(posedge RESET_B, negedge GATE, 0.2080, -0.1680);
        $width(posedge GATE, 0.4360);
        $width(negedge RESET_B, 0.2520);
    endspecify

endmodule

module ifk_ll__dlrtn_1 (
    Q,
    D,
    GATE_N,
    RESET_B,
    VPWR,
    VGND,
    VPB,
    VNB
);

    output Q;
    input  D;
    input  GATE_N;
    input  RESET_B;
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;

    reg state;

    always @* begin
        if (!RESET_B)
            state = 1'b0;
        else if (!GATE_N)
            state = D;
    end

    assign Q = state;

    specify
        (negedge GATE_N => (Q +: D)) = (0.3992, 0.4707);
        (D => Q) = (0.2914, 0.5373);
        (RESET_B => Q) = (0.2996, 0.3350);
        $setuphold(posedge GATE_N, posedge D, 0.1600, -0.1240);
        $setuphold(posedge GATE_N, negedge D, 0.4480, -0.3520);
        $recrem(posedge RESET_B, posedge GATE_N, 0.1760, -0.1400);
        $width(negedge GATE_N, 0.3880);
        $width(negedge RESET_B, 0.2280);
    endspecify

endmodule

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

    specify
        (CLK => GCLK) = (0.1495, 0.1844);
        $setuphold(negedge CLK, posedge GATE, 0.1840, -0.1280);
        $setuphold(negedge CLK, negedge GATE, 0.4800, -0.1320);
        $width(posedge CLK, 0.4840);
        $width(negedge CLK, 0.3880);
    endspecify

endmodule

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

    specify
        (CLK => GCLK) = (0.1779, 0.1919);
        $setuphold(posedge CLK, posedge GATE, 0.3680, -0.1680);
        $setuphold(posedge CLK, negedge GATE, 0.3840, -0.3200);
        $setuphold(posedge CLK, posedge RESET_B, 0.3680, -0.1680);
        $setuphold(posedge CLK, negedge RESET_B, 0.4160, -0.3520);
        $width(posedge CLK, 0.0920);
        $width(negedge CLK, 0.4360);
    endspecify

endmodule
