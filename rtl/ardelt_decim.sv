// Cascade of two counters, calibration register and output code.
`timescale 1ns / 1ps
module ardelt_decim #(
    parameter int CYCLES = 128
) (
    input  logic ckl,
    input  logic reset_n,
    input  logic d,
    input  logic sample,
    input  logic frame_end,
    input  logic cal,
    output logic signed [15:0] code,
    output logic ready
);

    localparam int MIDSCALE = CYCLES * (CYCLES + 3) / 4;  // half of the all-ones count, 4192

    logic [7:0] count1;
    logic [13:0] count2;
    logic [14:0] raw;
    logic signed [15:0] result;
    logic signed [15:0] offset;

    // counter 2 adds counter 1 before counter 1 takes the new decision
    assign raw = count2 + {count1, 1'b0};
    assign result = $signed({1'b0, raw}) - 16'(MIDSCALE);

    always_ff @(posedge ckl or negedge reset_n) begin
        if (!reset_n) begin
            count1 <= '0;
            count2 <= '0;
            offset <= '0;
            code <= '0;
            ready <= 1'b0;
        end else begin
            ready <= 1'b0;
            if (sample) begin
                count2 <= count2 + count1;
                count1 <= count1 + d;
            end else if (frame_end) begin
                count1 <= '0;
                count2 <= '0;
                if (cal) begin
                    offset <= result;
                end else begin
                    code <= result - offset;
                    ready <= 1'b1;
                end
            end
        end
    end

endmodule
