// A word's clock gate takes we and waddr at the rising edge of clk that opens
// the word, so wdata is written while clk is high after that edge and must be
// steady at the falling edge that closes it. rdata follows raddr.
// The shadow word's gate takes shadow_we at the falling edge of clk, so wdata
// is written while clk is low after that edge and must be steady at the rising
// edge that closes the word. shadow_q is the shadow word.
// The cleared word's gate takes clear_we and rst_n at the rising edge of clk,
// so a release of rst_n opens the word from the next rising edge and never
// within a high phase. wdata is written while clk is high after the opening
// edge and must be steady at the falling edge that closes the word. clear_q is
// the cleared word.
module ifk_ll_regbank (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       we,
    input  wire [1:0] waddr,
    input  wire [7:0] wdata,
    input  wire [1:0] raddr,
    input  wire       shadow_we,
    input  wire       clear_we,
    output wire [7:0] rdata,
    output wire [7:0] shadow_q,
    output wire [7:0] clear_q
);

    wire [3:0] enable;
    wire [3:0] gclk;
    wire [7:0] word [0:3];

    // write decode
    assign enable[0] = we & (waddr == 2'd0);
    assign enable[1] = we & (waddr == 2'd1);
    assign enable[2] = we & (waddr == 2'd2);
    assign enable[3] = we & (waddr == 2'd3);

    // word clocks, one kit clock gate each
    genvar w, b;
    generate
        for (w = 0; w < 4; w = w + 1) begin : gate
            sky130_fd_sc_hd__dlclkp_1 icg (
                .CLK(clk),
                .GATE(enable[w]),
                .GCLK(gclk[w])
            );
        end
    endgenerate

    // words 0 and 1, latches transparent while their gated clock is high
    generate
        for (w = 0; w < 2; w = w + 1) begin : high_word
            for (b = 0; b < 8; b = b + 1) begin : column
                ifk_ll__dlrtp_1 latch (
                    .D(wdata[b]),
                    .GATE(gclk[w]),
                    .RESET_B(rst_n),
                    .Q(word[w][b])
                );
            end
        end
    endgenerate

    // words 2 and 3, latches transparent while their inverted gated clock is low
    wire [3:2] gclk_n;
    generate
        for (w = 2; w < 4; w = w + 1) begin : low_word
            sky130_fd_sc_hd__clkinv_1 invert (
                .A(gclk[w]),
                .Y(gclk_n[w])
            );
            for (b = 0; b < 8; b = b + 1) begin : column
                ifk_ll__dlrtn_1 latch (
                    .D(wdata[b]),
                    .GATE_N(gclk_n[w]),
                    .RESET_B(rst_n),
                    .Q(word[w][b])
                );
            end
        end
    endgenerate

    // shadow word, latches transparent while the gated clock is low
    wire shadow_gclk;

    ifk_ll__dlclkn_1 shadow_gate (
        .CLK(clk),
        .GATE(shadow_we),
        .GCLK(shadow_gclk)
    );

    generate
        for (b = 0; b < 8; b = b + 1) begin : shadow_word
            ifk_ll__dlrtn_1 latch (
                .D(wdata[b]),
                .GATE_N(shadow_gclk),
                .RESET_B(rst_n),
                .Q(shadow_q[b])
            );
        end
    endgenerate

    // cleared word, latches transparent while the gated clock is high
    wire clear_gclk;

    ifk_ll__dlclkrp_1 clear_gate (
        .CLK(clk),
        .GATE(clear_we),
        .RESET_B(rst_n),
        .GCLK(clear_gclk)
    );

    generate
        for (b = 0; b < 8; b = b + 1) begin : clear_word
            ifk_ll__dlrtp_1 latch (
                .D(wdata[b]),
                .GATE(clear_gclk),
                .RESET_B(rst_n),
                .Q(clear_q[b])
            );
        end
    endgenerate

    // read mux
    assign rdata = word[raddr];

endmodule
