// Reset test of the logic: with D unknown while BIAS_OK is low, every output bit must be known at every clock edge
// and sit at its reset value while BIAS_OK is low.
`timescale 1ns / 1ps
module logic_reset;

    localparam real PERIOD = 7812.5;
    localparam int FRAME = 129;
    localparam int SETTLE = 18;

    // CLOCK AND BIAS_OK
    logic ckl = 1'b0;
    logic bias_ok;
    always #(PERIOD / 2) ckl = !ckl;

    // CONVERTER
    // D is unknown while BIAS_OK is low and comes from the model from the release on.
    logic model_d;
    logic d;
    logic rst;
    logic cal;
    logic gcal;
    logic gsel;
    logic gain_ok;
    logic ready;
    logic signed [15:0] code;
    real vin = 0.1234;

    ardelt_model modulator (.ckl(ckl), .rst(rst), .cal(cal), .gcal(gcal), .gsel(gsel), .vin(vin), .d(model_d));
    ardelt_logic logic_core (.ckl(ckl), .bias_ok(bias_ok), .d(d), .rst(rst), .cal(cal), .gcal(gcal),
                             .gsel(gsel), .gain_ok(gain_ok), .ready(ready), .code(code));

    assign d = bias_ok === 1'b1 ? model_d : 1'bx;

    // OUTPUT BITS
    int edges = 0;
    int checked_bits = 0;
    int unknown_outputs = 0;
    int wrong_reset_values = 0;
    int readies = 0;
    int gain_frames = 0;
    localparam int BITS = 22;
    localparam logic [BITS-1:0] RESET_VALUES = {1'b1, {(BITS - 1){1'b0}}};
    logic [BITS-1:0] outputs;

    task automatic count_unknown(input string when);
        outputs = {rst, cal, gcal, gsel, gain_ok, ready, code};
        checked_bits = checked_bits + BITS;
        for (int i = 0; i < BITS; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs = unknown_outputs + 1;
                if (unknown_outputs <= 20)
                    $display("unknown output bit %0d (of {rst, cal, gcal, gsel, gain_ok, ready, code}) %0s at %0.3f us",
                             i, when, $realtime / 1.0e3);
            end else if (bias_ok === 1'b0 && outputs[i] !== RESET_VALUES[i]) begin
                wrong_reset_values = wrong_reset_values + 1;
                if (wrong_reset_values <= 20)
                    $display("output bit %0d (of {rst, cal, gcal, gsel, gain_ok, ready, code}) is %b in reset %0s at %0.3f us",
                             i, outputs[i], when, $realtime / 1.0e3);
            end
        end
    endtask

    // Before each edge, the values held since the last one; after it, the new ones.
    always @(ckl) begin
        edges = edges + 1;
        count_unknown("before an edge");
        #3;
        count_unknown("after an edge");
        if (ckl && ready === 1'b1) readies = readies + 1;
    end

    always @(negedge gcal) if (bias_ok === 1'b1) gain_frames = gain_frames + 1;

    // SEQUENCE
    // Power-up reset, the offset frame, a conversion, the gain frame and a conversion, then a brown-out in a
    // frame and a second power-up that ends while the divider runs.
    initial begin
        #1 bias_ok = 1'b0;
        #(20.3 * PERIOD) bias_ok = 1'b1;
        #((SETTLE + 4 * FRAME + 40.0) * PERIOD) bias_ok = 1'b0;
        #(10.4 * PERIOD) bias_ok = 1'b1;
        #((SETTLE + 3 * FRAME + 8.0) * PERIOD);
        $display("clock edges %0d, bits checked %0d, READY pulses %0d, gain frames %0d",
                 edges, checked_bits, readies, gain_frames);
        $display("wrong_reset_values = %0d", wrong_reset_values);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
