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
        (posedge GATE => (Q +: D)) = (0.3003, 0.5417);
        (D => Q) = (0.3132, 0.5630);
        (RESET_B => Q) = (0.3220, 0.3526);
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
        (negedge GATE_N => (Q +: D)) = (0.4003, 0.4739);
        (D => Q) = (0.2921, 0.5409);
        (RESET_B => Q) = (0.3001, 0.3366);
        $setuphold(posedge GATE_N, posedge D, 0.1600, -0.1280);
        $setuphold(posedge GATE_N, negedge D, 0.4480, -0.3520);
        $recrem(posedge RESET_B, posedge GATE_N, 0.1760, -0.1400);
        $width(negedge GATE_N, 0.3880);
        $width(negedge RESET_B, 0.2280);
    endspecify

endmodule
