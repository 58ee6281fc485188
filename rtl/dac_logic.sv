// Input register, range hold and thermometer decoder of the DAC.
module dac_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  code,
    input  logic        range,   // 1 selects the 0.255 mA range
    input  logic        ack,     // rng after the range_hold delay, asynchronous
    output logic [15:1] t,
    output logic [3:0]  b,
    output logic [1:0]  f,
    output logic        rng
);

    logic [9:0] code_q;
    logic       range_q;
    logic       hold;
    logic [9:0] shown;
    logic [3:0] segments;

    // INPUT REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q <= 10'd0;
            range_q <= 1'b0;
        end else begin
            code_q <= code;
            range_q <= range;
        end
    end

    assign rng = range_q;

    // RANGE HOLD
    // Every segment is held at dump until ack has followed rng, and is released by ack itself, with no clock edge.
    // A range change moves the gate line for microseconds while the segments switch within 10 ns, so code 255
    // written with the low range after reset would otherwise sink nearly 1 mA for that time.
    assign hold = rng ^ ack;
    assign shown = hold ? 10'd0 : code_q;

    // SEGMENT DECODER
    assign segments = shown[9:6];

    always_comb begin
        for (int k = 1; k <= 15; k++)
            t[k] = (segments >= 4'(k));
    end

    assign b = shown[5:2];
    assign f = shown[1:0];

endmodule
