module case_dlrtp (
    Q,
    D,
    GATE,
    RESET_B
);

    output Q;
    input  D;
    input  GATE;
    input  RESET_B;

    reg state;

    always @* begin
        if (!RESET_B)
            state = 1'b0;
        else if (GATE)
            state = D;
    end

    assign Q = state;

endmodule
