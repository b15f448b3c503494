// Cascade of two counters, offset and gain registers, gain divider and output code.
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
    input  logic gcal,
    output logic signed [15:0] code,
    output logic ready,
    output logic gain_ok
);

    localparam int MIDSCALE = CYCLES * (CYCLES + 3) / 4;  // half of the all-ones count, 4192
    localparam int GAIN_TARGET = CYCLES * CYCLES / 8;      // q_gain - q_cal of the ideal loop, 2048
    localparam int GAIN_WINDOW = 128;
    localparam int GAIN_SHIFT = 16;
    localparam int UNITY = 1 << GAIN_SHIFT;
    localparam int GAIN_BITS = GAIN_SHIFT + 1;
    localparam int DIVISOR_BITS = 12;
    localparam logic signed [15:0] GAIN_LOW = 16'(GAIN_TARGET - GAIN_WINDOW);
    localparam logic signed [15:0] GAIN_HIGH = 16'(GAIN_TARGET + GAIN_WINDOW);

    // COUNTERS
    logic [7:0] count1;
    logic [13:0] count2;
    logic [14:0] raw;
    logic signed [15:0] result;
    logic signed [15:0] offset;
    logic signed [15:0] centred;

    // counter 2 adds counter 1 before counter 1 takes the new decision
    assign raw = count2 + {count1, 1'b0};
    assign result = $signed({1'b0, raw}) - 16'(MIDSCALE);
    assign centred = result - offset;

    // GAIN WINDOW
    logic accept;

    assign accept = centred >= GAIN_LOW && centred <= GAIN_HIGH;

    // GAIN DIVIDER
    // K = (2048 * 2^16 + difference / 2) / difference. The numerator's bits above the quotient's 17 are
    // 2^27 >> 17 = 1024, less than any accepted divisor, so the remainder starts there and the gain
    // register starts with the numerator's low bits, difference / 2, and fills with quotient bits.
    // The division takes 17 of the 129 clocks before the next frame ends, so no code sees a partial K.
    localparam logic [DIVISOR_BITS-1:0] NUMERATOR_HIGH = DIVISOR_BITS'((GAIN_TARGET * UNITY) >> GAIN_BITS);

    logic [DIVISOR_BITS-1:0] divisor;
    logic [DIVISOR_BITS-1:0] remainder;
    logic [GAIN_BITS-1:0] gain;             // K, 65536 until an accepted division ends
    logic [4:0] steps;
    logic accepted;
    logic [DIVISOR_BITS:0] trial;
    logic fits;

    assign trial = {remainder, gain[GAIN_BITS-1]};
    assign fits = trial >= {1'b0, divisor};

    // OUTPUT CODE
    // |centred| <= 8384 and K < 2^17, so the product fits 32 bits and the code 16 bits.
    logic signed [31:0] product;
    logic signed [31:0] rounded;

    assign product = centred * $signed({1'b0, gain});
    assign rounded = (product + (32'sd1 <<< (GAIN_SHIFT - 1))) >>> GAIN_SHIFT;

    always_ff @(posedge ckl or negedge reset_n) begin
        if (!reset_n) begin
            count1 <= '0;
            count2 <= '0;
            offset <= '0;
            divisor <= '0;
            remainder <= '0;
            gain <= GAIN_BITS'(UNITY);
            steps <= '0;
            accepted <= 1'b0;
            code <= '0;
            ready <= 1'b0;
            gain_ok <= 1'b0;
        end else begin
            ready <= 1'b0;
            if (steps != 0) begin
                remainder <= fits ? DIVISOR_BITS'(trial - {1'b0, divisor}) : DIVISOR_BITS'(trial);
                gain <= {gain[GAIN_BITS-2:0], fits};
                steps <= steps - 1'b1;
            end
            if (sample) begin
                count2 <= count2 + count1;
                count1 <= count1 + d;
            end else if (frame_end) begin
                count1 <= '0;
                count2 <= '0;
                if (cal) begin
                    offset <= result;
                end else if (gcal) begin
                    if (accept) begin
                        divisor <= DIVISOR_BITS'(centred);
                        remainder <= NUMERATOR_HIGH;
                        gain <= GAIN_BITS'(centred >>> 1);
                        steps <= 5'(GAIN_BITS);
                        accepted <= 1'b1;
                    end
                end else begin
                    code <= rounded[15:0];
                    ready <= 1'b1;
                    gain_ok <= accepted;
                end
            end
        end
    end

endmodule
