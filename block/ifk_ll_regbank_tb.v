`timescale 1ns/1ps

// writes every word through its clock gate, the shadow and cleared words
// included, reads each back, and checks the clear; prints "N passed, N failed"
// and exits non-zero on a mismatch
module ifk_ll_regbank_tb;

    reg        clk = 1'b0;
    reg        rst_n = 1'b1;
    reg        we = 1'b0;
    reg  [1:0] waddr = 2'd0;
    reg  [7:0] wdata = 8'd0;
    reg  [1:0] raddr = 2'd0;
    reg        shadow_we = 1'b0;
    reg        clear_we = 1'b0;
    wire [7:0] rdata;
    wire [7:0] shadow_q;
    wire [7:0] clear_q;

    integer passed = 0;
    integer failed = 0;
    integer word;

    ifk_ll_regbank dut (
        .clk(clk),
        .rst_n(rst_n),
        .we(we),
        .waddr(waddr),
        .wdata(wdata),
        .raddr(raddr),
        .shadow_we(shadow_we),
        .clear_we(clear_we),
        .rdata(rdata),
        .shadow_q(shadow_q),
        .clear_q(clear_q)
    );

    always #5 clk = ~clk;

    function [7:0] pattern(input integer index);
        pattern = 8'h5a ^ (8'h11 * (index + 1));
    endfunction

    task check_word(input [1:0] address, input [7:0] value, input [8*12-1:0] what);
        begin
            raddr = address;
            #1;
            if (rdata === value) begin
                passed = passed + 1;
            end else begin
                failed = failed + 1;
                $display("FAIL %0s word %0d: rdata %b, expected %b", what, address, rdata, value);
            end
        end
    endtask

    task check_shadow(input [7:0] value, input [8*12-1:0] what);
        begin
            #1;
            if (shadow_q === value) begin
                passed = passed + 1;
            end else begin
                failed = failed + 1;
                $display("FAIL %0s shadow word: shadow_q %b, expected %b", what, shadow_q, value);
            end
        end
    endtask

    task check_clear(input [7:0] value, input [8*12-1:0] what);
        begin
            #1;
            if (clear_q === value) begin
                passed = passed + 1;
            end else begin
                failed = failed + 1;
                $display("FAIL %0s cleared word: clear_q %b, expected %b", what, clear_q, value);
            end
        end
    endtask

    // we and waddr before the opening edge, wdata after it
    task write(input [1:0] address, input [7:0] value);
        begin
            @(negedge clk);
            we = 1'b1;
            waddr = address;
            @(posedge clk);
            #1;
            we = 1'b0;
            wdata = value;
            @(negedge clk);
            #1;
            wdata = ~value;
        end
    endtask

    // shadow_we across the falling edge, wdata held to the closing rising edge
    task write_shadow(input [7:0] value);
        begin
            @(posedge clk);
            #1;
            shadow_we = 1'b1;
            wdata = value;
            @(negedge clk);
            #1;
            shadow_we = 1'b0;
            @(posedge clk);
            #1;
            wdata = ~value;
        end
    endtask

    // clear_we before the opening edge, wdata after it
    task write_clear(input [7:0] value);
        begin
            @(negedge clk);
            clear_we = 1'b1;
            @(posedge clk);
            #1;
            clear_we = 1'b0;
            wdata = value;
            @(negedge clk);
            #1;
            wdata = ~value;
        end
    endtask

    // the clear is asserted after time 0, so that the cell models see its edge
    initial begin
        #1 rst_n = 1'b0;
        #11;
        for (word = 0; word < 4; word = word + 1) check_word(word, 8'h00, "cleared");
        check_shadow(8'h00, "cleared");
        check_clear(8'h00, "cleared");
        rst_n = 1'b1;

        for (word = 0; word < 4; word = word + 1) write(word, pattern(word));
        @(negedge clk);
        for (word = 0; word < 4; word = word + 1) check_word(word, pattern(word), "written");

        // a cycle with we low leaves every word as it was
        wdata = 8'hff;
        repeat (2) @(negedge clk);
        for (word = 0; word < 4; word = word + 1) check_word(word, pattern(word), "held");

        write(2, 8'hc3);
        @(negedge clk);
        for (word = 0; word < 4; word = word + 1) check_word(word, word == 2 ? 8'hc3 : pattern(word), "rewritten");

        write_shadow(8'ha5);
        check_shadow(8'ha5, "written");

        // shadow_we low across a falling edge leaves the shadow word as it was
        wdata = 8'h0f;
        @(negedge clk);
        #1;
        wdata = 8'hf0;
        @(posedge clk);
        #1;
        check_shadow(8'ha5, "held");

        write_clear(8'h96);
        check_clear(8'h96, "written");

        // clear_we low through two cycles leaves the cleared word as it was
        wdata = 8'h69;
        repeat (2) @(negedge clk);
        check_clear(8'h96, "held");

        // rst_n asserted with clear_we high, in the gated clock's pulse
        @(negedge clk);
        clear_we = 1'b1;
        @(posedge clk);
        #1;
        wdata = 8'h3c;
        rst_n = 1'b0;
        #3;
        for (word = 0; word < 4; word = word + 1) check_word(word, 8'h00, "cleared");
        check_shadow(8'h00, "cleared");
        check_clear(8'h00, "cleared");

        // no write while rst_n is low
        repeat (2) begin
            @(posedge clk);
            #1;
            wdata = ~wdata;
            check_clear(8'h00, "cleared");
            @(negedge clk);
            check_clear(8'h00, "cleared");
        end

        // rst_n released within a high phase opens the word from the next rising edge
        @(posedge clk);
        #1;
        wdata = 8'he1;
        rst_n = 1'b1;
        check_clear(8'h00, "released");
        @(negedge clk);
        check_clear(8'h00, "released");
        @(posedge clk);
        #1;
        wdata = 8'h1e;
        check_clear(8'h1e, "reopened");
        @(negedge clk);
        check_clear(8'h1e, "reopened");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish;
    end

endmodule
