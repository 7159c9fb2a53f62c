module case_dlclkp (
    GCLK,
    GATE,
    CLK
);

    output GCLK;
    input  GATE;
    input  CLK;

    // enable is caught while CLK is low
    reg enable;

    always @*
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;

endmodule
