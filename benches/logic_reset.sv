`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 100.0;   // 10 MHz clk

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic [9:0]  code = 10'bx;
    logic        range = 1'bx;
    logic        ack = 1'bx;        // unknown throughout, as before range_hold settles
    wire  [15:1] t;
    wire  [3:0]  b;
    wire  [1:0]  f;
    wire         rng;

    int checks = 0;
    int unknown = 0;
    bit watching = 1'b0;

    logic [0:7] clk_levels = 8'b1x0x1z0x;   // clk in reset, first level on the left

    // DESIGN
    // Yosys splits the ports of the netlist into single bits, so GATES connects them one by one.
`ifdef GATES
    dac_logic dut (
        .clk(clk), .rst_n(rst_n),
        .\code[0] (code[0]), .\code[1] (code[1]), .\code[2] (code[2]), .\code[3] (code[3]),
        .\code[4] (code[4]), .\code[5] (code[5]), .\code[6] (code[6]), .\code[7] (code[7]),
        .\code[8] (code[8]), .\code[9] (code[9]), .range(range), .ack(ack),
        .\t[1] (t[1]), .\t[2] (t[2]), .\t[3] (t[3]), .\t[4] (t[4]), .\t[5] (t[5]),
        .\t[6] (t[6]), .\t[7] (t[7]), .\t[8] (t[8]), .\t[9] (t[9]), .\t[10] (t[10]),
        .\t[11] (t[11]), .\t[12] (t[12]), .\t[13] (t[13]), .\t[14] (t[14]), .\t[15] (t[15]),
        .\b[0] (b[0]), .\b[1] (b[1]), .\b[2] (b[2]), .\b[3] (b[3]),
        .\f[0] (f[0]), .\f[1] (f[1]), .rng(rng)
    );
`else
    dac_logic dut (.clk, .rst_n, .code, .range, .ack, .t, .b, .f, .rng);
`endif

    // COUNT
    // Every output bit that is not a clean 0 counts, X and Z among them, rng too unless the low range was loaded.
    task automatic check(input string step, input logic rng_expected = 1'b0);
        int bad;
        bad = 0;
        for (int k = 1; k <= 15; k++)
            if (t[k] !== 1'b0)
                bad++;
        for (int k = 0; k < 4; k++)
            if (b[k] !== 1'b0)
                bad++;
        for (int k = 0; k < 2; k++)
            if (f[k] !== 1'b0)
                bad++;
        if (rng !== rng_expected)
            bad++;
        checks++;
        unknown += bad;
        if (bad > 0)
            $display("unknown at %0d ns (%s): t %b b %b f %b rng %b", $time, step, t, b, f, rng);
    endtask

    // Every change of a line while watching is checked as well, so a pulse of no simulated time counts too.
    always @(t or b or f)
        if (watching)
            check("line moved after a range write", 1'b1);

    // ONE CLOCK IN RESET
    task automatic clock_in_reset(input logic [9:0] value, input logic range_value = 1'bx);
        clk = 1'b1;
        #1.0;
        check("rising edge in reset");
        #(PERIOD / 2 - 1.0);
        clk = 1'b0;
        code = value;
        range = range_value;
        #1.0;
        check("falling edge in reset");
        #(PERIOD / 2 - 1.0);
    endtask

    // ONE CLOCK OUT OF RESET
    // The outputs are left unchecked here, since the register takes whatever code holds.
    task automatic clock_free(input logic [9:0] value);
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
        code = value;
        range = 1'bx;
        #(PERIOD / 2);
    endtask

    // SEQUENCE
    initial begin
        // power-up with nothing known
        #(PERIOD);
        rst_n = 1'b0;
        #1.0;
        check("reset with clock and code unknown");
        #(PERIOD / 2);
        check("reset held, clock and code unknown");

        // clock passing through X in reset
        for (int i = 0; i < 8; i++) begin
            clk = clk_levels[i];
            #(PERIOD / 4);
            check("clock through X in reset");
        end

        // clock running in reset, code unknown, floating or moving
        clk = 1'b0;
        #(PERIOD / 2);
        clock_in_reset(10'bx);
        clock_in_reset(10'bz, 1'bz);
        clock_in_reset(10'h3FF, 1'b1);
        clock_in_reset(10'b0000_xxxxxx);
        clock_in_reset(10'bxxxx_000000);
        clock_in_reset(10'bx);

        // release with code unknown, clear up to the first rising edge
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1.0;
        check("released, code unknown");
        #(PERIOD / 4 - 2.0);
        check("released, before the first edge");
        #1.0;

        // register filled with X, then reset between edges
        clock_free(10'bx);
        clock_free(10'h3FF);
        clock_free(10'bx);
        clk = 1'b1;
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1.0;
        check("reset from an unknown register, clock high");
        #(PERIOD / 4 - 1.0);
        clk = 1'b0;
        #(PERIOD / 2);
        clock_in_reset(10'bx);
        clock_in_reset(10'bz);

        #(PERIOD / 4);
        rst_n = 1'b1;
        #(PERIOD / 4);
        clock_free(10'bx);
        clock_free(10'bx);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1.0;
        check("reset from an unknown register, clock low");
        #(PERIOD / 4 - 1.0);
        clock_in_reset(10'bx);

        // reset on the same instant as a rising edge, code unknown
        #(PERIOD / 4);
        rst_n = 1'b1;
        #(PERIOD / 4);
        clock_free(10'bx);
        clock_free(10'bx);
        clk = 1'b1;
        rst_n = 1'b0;
        #1.0;
        check("reset on a rising edge");
        #(PERIOD / 2 - 1.0);
        clk = 1'b0;
        #(PERIOD / 2);
        clock_in_reset(10'bx);

        // first write after reset, full scale with the low range, and the clock stopped after it. range_hold
        // presets ack to 0 under rst_n, so every line must stay at 0 through the edge and after it.
        ack = 1'b0;
        clock_in_reset(10'h3FF, 1'b1);
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1.0;
        check("released, low range on the input");
        watching = 1'b1;
        #(PERIOD / 4 - 1.0);
        clk = 1'b1;
        #1.0;
        check("first write with the low range", 1'b1);
        #(PERIOD / 2 - 1.0);
        clk = 1'b0;
        #(2 * PERIOD);
        check("first write with the low range, clock stopped", 1'b1);
        watching = 1'b0;

        $display("logic_reset: %0d checks, %0d unknown outputs", checks, unknown);
        $finish;
    end

endmodule
