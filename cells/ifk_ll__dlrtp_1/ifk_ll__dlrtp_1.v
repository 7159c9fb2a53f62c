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

endmodule
