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

endmodule
