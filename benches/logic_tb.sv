`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 100.0;       // 10 MHz clk
    localparam int RANDOM_CODES = 2000;
    localparam int CYCLE_LIMIT = 20000;   // well above the cycles the sequences take
    localparam int REPORTED = 20;         // mismatches printed in full

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [9:0]  code = 10'd0;
    logic [15:1] t;
    logic [3:0]  b;
    logic [1:0]  f;

    logic [9:0] held = 10'd0;             // input register of the model
    int checks = 0;
    int mismatches = 0;
    integer seed = 1917;

    dac_logic dut (.clk, .rst_n, .code, .t, .b, .f);

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE MODEL
    // Segment count n turns on t[1] to t[n], the ones below bit n of a mask.
    function automatic logic [15:1] thermometer(input logic [9:0] value);
        logic [15:0] mask;
        mask = (16'd1 << value[9:6]) - 16'd1;
        return mask[14:0];
    endfunction

    // COMPARE
    // An X or Z on any output bit fails the case inequality, so it counts as a mismatch.
    task automatic check(input string step);
        logic [15:1] t_expected;
        logic [3:0]  b_expected;
        logic [1:0]  f_expected;
        t_expected = thermometer(held);
        b_expected = held[5:2];
        f_expected = held[1:0];
        checks++;
        if (t !== t_expected || b !== b_expected || f !== f_expected) begin
            mismatches++;
            if (mismatches <= REPORTED)
                $display("mismatch at %0d ns (%s): code_q %h, t %b b %b f %b, expected t %b b %b f %b",
                         $time, step, held, t, b, f, t_expected, b_expected, f_expected);
        end
    endtask

    // ONE CLOCK
    // Code moves at the falling edge, half a period from the sampling edge. The outputs are checked just
    // before the rising edge, where they must still show the previous code, and just after it.
    task automatic step(input logic [9:0] value);
        @(negedge clk);
        code = value;
        #(PERIOD / 2 - 1.0);
        check("before edge");
        @(posedge clk);
        held = rst_n ? code : 10'd0;
        #1.0;
        check("after edge");
    endtask

    // RESET IN A SEQUENCE
    // rst_n falls a quarter period after an edge of either sense, with no edge before the next check, and rises
    // a quarter period after a rising edge. The outputs must clear at once and stay clear up to the first rising
    // edge after release.
    task automatic reset_within(input logic [9:0] start_code, input logic [9:0] reset_code, input bit clock_high);
        step(start_code);
        if (clock_high)
            #(PERIOD / 4 - 1.0);
        else begin
            @(negedge clk);
            #(PERIOD / 4);
        end
        rst_n = 1'b0;
        held = 10'd0;
        #1.0;
        check("reset asserted");

        repeat (3) step(reset_code);

        #(PERIOD / 4);
        rst_n = 1'b1;
        #1.0;
        check("reset released");
        step(reset_code);
        step(~reset_code);
    endtask

    // SEQUENCES
    initial begin
        #(PERIOD / 4);
        rst_n = 1'b0;
        held = 10'd0;
        #(2 * PERIOD);
        rst_n = 1'b1;
        check("start");

        // every code, rising then falling
        for (int value = 0; value < 1024; value++)
            step(10'(value));
        for (int value = 1023; value >= 0; value--)
            step(10'(value));

        // every code followed by its complement, 0x03F and 0x3C0, 0x000 and 0x3FF among them
        for (int value = 0; value < 1024; value++) begin
            step(10'(value));
            step(~10'(value));
        end

        // every 8-bit code on code[9:2] followed by its complement, code[1:0] at 0
        for (int value = 0; value < 256; value++) begin
            step({8'(value), 2'b00});
            step({~8'(value), 2'b00});
        end

        // one segment up and down across each boundary
        for (int segment = 1; segment < 16; segment++) begin
            step(10'(segment * 64 - 1));
            step(10'(segment * 64));
            step(10'(segment * 64 - 1));
        end

        // reset in both clock phases, from full scale and from single segments and lines
        reset_within(10'h3FF, 10'h2A5, 1'b1);
        reset_within(10'h3FF, 10'h15A, 1'b0);
        reset_within(10'h040, 10'h3C0, 1'b1);
        reset_within(10'h001, 10'h03F, 1'b0);
        reset_within(10'h200, 10'h1FF, 1'b1);

        // fixed-seed random codes
        repeat (RANDOM_CODES)
            step(10'($urandom(seed)));

        $display("logic_tb: %0d checks, %0d mismatches", checks, mismatches);
        $finish;
    end

    // CYCLE LIMIT
    initial begin
        #(CYCLE_LIMIT * PERIOD);
        $fatal(1, "logic_tb stopped at the cycle limit of %0d clocks", CYCLE_LIMIT);
    end

endmodule
