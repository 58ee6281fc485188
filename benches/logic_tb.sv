`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD = 100.0;       // 10 MHz clk
    localparam int RANDOM_CODES = 2000;
    localparam int CYCLE_LIMIT = 20000;   // well above the cycles the sequences take
    localparam int REPORTED = 20;         // mismatches printed in full

    // range_hold takes about 4 us; a shorter delay keeps the run short. It lies off the 25 ns grid of the checks,
    // so that ack never changes at the instant of a check.
    localparam real ACK_DELAY = 1013.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [9:0]  code = 10'd0;
    logic        range = 1'b0;
    logic        ack = 1'b0;
    logic [15:1] t;
    logic [3:0]  b;
    logic [1:0]  f;
    logic        rng;

    logic [9:0] held = 10'd0;             // input register of the model
    logic       held_range = 1'b0;
    bit clock_on = 1'b1;
    int checks = 0;
    int mismatches = 0;
    int hold_checks = 0;
    int hold_mismatches = 0;
    integer seed = 1917;

    dac_logic dut (.clk, .rst_n, .code, .range, .ack, .t, .b, .f, .rng);

    // CLOCK AND RANGE HOLD
    // clk keeps its level while clock_on is low. ack follows rng after ACK_DELAY, every change kept.
    always #(PERIOD / 2)
        if (clock_on)
            clk = ~clk;

    always @(rng)
        ack <= #(ACK_DELAY) rng;

    // REFERENCE MODEL
    // Segment count n turns on t[1] to t[n], the ones below bit n of a mask.
    function automatic logic [15:1] thermometer(input logic [9:0] value);
        logic [15:0] mask;
        mask = (16'd1 << value[9:6]) - 16'd1;
        return mask[14:0];
    endfunction

    // COMPARE
    // An X or Z on any output bit fails the case inequality, so it counts as a mismatch. While ack differs from the
    // range input or from the model's range, every line is expected at 0.
    function automatic logic holding();
        return (range !== ack) || (held_range !== ack);
    endfunction

    task automatic check(input string step);
        logic [9:0]  shown;
        logic        held_lines;
        logic [15:1] t_expected;
        logic [3:0]  b_expected;
        logic [1:0]  f_expected;
        held_lines = holding();
        shown = held_lines ? 10'd0 : held;
        t_expected = thermometer(shown);
        b_expected = shown[5:2];
        f_expected = shown[1:0];
        checks++;
        if (held_lines)
            hold_checks++;
        if (t !== t_expected || b !== b_expected || f !== f_expected || rng !== held_range) begin
            mismatches++;
            if (held_lines)
                hold_mismatches++;
            if (mismatches <= REPORTED)
                $display("mismatch at %0d ns (%s): code_q %h range_q %b range %b ack %b, t %b b %b f %b rng %b, expected t %b b %b f %b rng %b",
                         $time, step, held, held_range, range, ack, t, b, f, rng, t_expected, b_expected, f_expected,
                         held_range);
        end
    endtask

    // LINES DURING A HOLD
    // The lines are also checked at every change while the model holds, so a line that rises for no simulated
    // time between two checks is a mismatch too.
    always @(t or b or f)
        if (holding() && rst_n === 1'b1) begin
            checks++;
            hold_checks++;
            if (t !== 15'd0 || b !== 4'd0 || f !== 2'd0) begin
                mismatches++;
                hold_mismatches++;
                if (mismatches <= REPORTED)
                    $display("mismatch at %0d ns (line during a hold): range_q %b range %b ack %b, t %b b %b f %b",
                             $time, held_range, range, ack, t, b, f);
            end
        end

    // ONE CLOCK
    // Code moves at the falling edge, half a period from the sampling edge. The outputs are checked just
    // before the rising edge, where they must still show the previous code, and just after it.
    // The range input moves with the code. A new range holds the lines at once, so they are checked just after it
    // moves too.
    task automatic step_range(input logic [9:0] value, input logic range_value);
        logic range_moved;
        @(negedge clk);
        range_moved = (range_value !== range);
        code = value;
        range = range_value;
        if (range_moved) begin
            #1.0;
            check("range input moved");
            #(PERIOD / 2 - 2.0);
        end else
            #(PERIOD / 2 - 1.0);
        check("before edge");
        @(posedge clk);
        held = rst_n ? code : 10'd0;
        held_range = rst_n ? range : 1'b0;
        #1.0;
        check("after edge");
    endtask

    task automatic step(input logic [9:0] value);
        step_range(value, range);
    endtask

    // Clocks until ack has followed the range, with a check before and after every edge.
    task automatic clock_through_hold(input logic [9:0] value);
        while (ack !== held_range)
            step(value);
        step(value);
    endtask

    // WRITE, THEN NO CLOCK
    // The clock stops low after the write. The lines must stay at 0 until ack follows, then show the code with no
    // further edge.
    task automatic write_then_stop(input logic [9:0] value, input logic range_value);
        step_range(value, range_value);
        @(negedge clk);
        clock_on = 1'b0;
        while (ack !== held_range) begin
            #(PERIOD / 4);
            check("clock stopped");
        end
        #1.0;
        check("released, clock stopped");
        #(2 * PERIOD);
        check("released, clock stopped");
        clock_on = 1'b1;
    endtask

    // RANGE INPUT MOVED WITH NO CLOCK
    // After a release with the clock stopped, the range input changes and returns with no edge. The lines must go
    // to 0 at once, stay there past the range_hold delay, since rng and ack do not move, and show the code again
    // as soon as the input returns.
    task automatic range_moved_stopped(input logic [9:0] value, input logic range_value);
        write_then_stop(value, range_value);
        @(negedge clk);
        clock_on = 1'b0;
        range = ~range_value;
        #1.0;
        check("range input moved, clock stopped");
        repeat (int'(4 * ACK_DELAY / PERIOD)) begin
            #(PERIOD / 2);
            check("range input moved, clock stopped");
        end
        range = range_value;
        #1.0;
        check("range input returned, clock stopped");
        #(PERIOD);
        check("range input returned, clock stopped");
        clock_on = 1'b1;
    endtask

    // A range input that moves and returns between two edges holds the lines only while it differs.
    task automatic range_pulse(input logic [9:0] value);
        step(value);
        @(negedge clk);
        range = ~range;
        #1.0;
        check("range input pulse");
        #(PERIOD / 4);
        check("range input pulse");
        range = ~range;
        #1.0;
        check("range input pulse over");
        step(value);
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
        held_range = 1'b0;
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

        // low range loaded with full scale, writes during the hold, then codes in the low range
        step_range(10'h3FF, 1'b1);
        clock_through_hold(10'h2A5);
        for (int segment = 1; segment < 16; segment++) begin
            step(10'(segment * 64 - 1));
            step(10'(segment * 64));
        end

        // back to the high range, a write during the hold
        step_range(10'h3FF, 1'b0);
        step(10'h15A);
        clock_through_hold(10'h3C0);

        // range written back before ack has followed
        step_range(10'h3FF, 1'b1);
        step_range(10'h3FF, 1'b0);
        clock_through_hold(10'h3FF);

        // release with the clock stopped, both ways, and the same range written again with the clock stopped
        write_then_stop(10'h3FC, 1'b1);
        write_then_stop(10'h001, 1'b1);
        write_then_stop(10'h3FC, 1'b0);
        write_then_stop(10'h040, 1'b0);

        // range input moved after it was loaded, with the clock stopped and between two edges
        range_moved_stopped(10'h3FC, 1'b1);
        range_moved_stopped(10'h2A5, 1'b0);
        range_pulse(10'h3FF);
        range_pulse(10'h001);

        // reset in the low range, with ack still high at release
        step_range(10'h3FF, 1'b1);
        clock_through_hold(10'h3FF);
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        held = 10'd0;
        held_range = 1'b0;
        #1.0;
        check("reset asserted in the low range");
        repeat (2) step_range(10'h2A5, 1'b0);
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1.0;
        check("reset released, ack high");
        clock_through_hold(10'h2A5);

        // first write after reset, code 255 with the low range
        @(negedge clk);
        rst_n = 1'b0;
        held = 10'd0;
        held_range = 1'b0;
        repeat (2) step(10'h3FC);
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1.0;
        check("reset released");
        write_then_stop(10'h3FC, 1'b1);
        step_range(10'd0, 1'b0);
        clock_through_hold(10'd0);

        // fixed-seed random codes
        repeat (RANDOM_CODES)
            step(10'($urandom(seed)));

        $display("logic_hold: %0d checks, %0d mismatches", hold_checks, hold_mismatches);
        $display("logic_tb: %0d checks, %0d mismatches", checks, mismatches);
        $finish;
    end

    // CYCLE LIMIT
    initial begin
        #(CYCLE_LIMIT * PERIOD);
        $fatal(1, "logic_tb stopped at the cycle limit of %0d clocks", CYCLE_LIMIT);
    end

endmodule
