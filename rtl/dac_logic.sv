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

    logic [9:0]  code_q;
    logic        range_q;
    logic [3:0]  segments;
    logic [15:1] decoded;
    logic        pending;    // range input not yet followed by ack
    logic        changing;   // rng not yet followed by ack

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

    // SEGMENT DECODER
    assign segments = code_q[9:6];

    always_comb begin
        for (int k = 1; k <= 15; k++)
            decoded[k] = (segments >= 4'(k));
    end

    // RANGE HOLD
    // Every segment is held at dump until ack has followed the range, and ack alone releases it, because the gate
    // line needs microseconds to move while the segments switch within 10 ns.
    // The hold is taken from the range input as well as from rng, so it is asserted as soon as a new range reaches
    // the input and stays asserted through the edge that loads it, since neither range nor ack moves there. From rng
    // alone it came after the register, and the new code reached the lines about half a nanosecond ahead of it. The
    // range input therefore acts on the segments before it is loaded, and one changed after it was loaded holds
    // every segment at dump until it returns.
    assign pending = range ^ ack;
    assign changing = rng ^ ack;

    segment_hold hold_gate (
        .pending,
        .changing,
        .lines({decoded, code_q[5:0]}),
        .gated({t, b, f})
    );

endmodule

// Last gate of every segment line, under the range hold.
// It is kept as a block of its own through synthesis, so that pending reaches every line through one gate and no
// restructuring of the decoder can route a line around it.
(* keep_hierarchy *)
module segment_hold (
    input  logic        pending,
    input  logic        changing,
    input  logic [20:0] lines,
    output logic [20:0] gated
);

    assign gated = (pending | changing) ? 21'd0 : lines;

endmodule
