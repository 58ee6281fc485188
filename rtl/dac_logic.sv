// Input register and thermometer decoder of the DAC.
module dac_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  code,
    output logic [15:1] t,
    output logic [3:0]  b,
    output logic [1:0]  f
);

    logic [9:0] code_q;
    logic [3:0] segments;

    // INPUT REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code_q <= 10'd0;
        else
            code_q <= code;
    end

    // SEGMENT DECODER
    assign segments = code_q[9:6];

    always_comb begin
        for (int k = 1; k <= 15; k++)
            t[k] = (segments >= 4'(k));
    end

    assign b = code_q[5:2];
    assign f = code_q[1:0];

endmodule
