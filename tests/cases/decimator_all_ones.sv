// Decimator fed one frame of all-ones decisions, printing the raw count and the code.
`timescale 1ns / 1ps
module decimator_all_ones;

    logic ckl = 1'b0;
    logic reset_n = 1'b0;
    logic sample = 1'b0;
    logic frame_end = 1'b0;
    logic signed [15:0] code;
    logic ready;
    logic gain_ok;

    ardelt_decim dut (
        .ckl(ckl),
        .reset_n(reset_n),
        .d(1'b1),
        .sample(sample),
        .frame_end(frame_end),
        .cal(1'b0),
        .gcal(1'b0),
        .code(code),
        .ready(ready),
        .gain_ok(gain_ok)
    );

    always #5 ckl = ~ckl;

    initial begin
        #12 reset_n = 1'b1;
        @(negedge ckl) sample = 1'b1;
        repeat (128) @(negedge ckl);
        sample = 1'b0;
        frame_end = 1'b1;
        $display("raw = %0d", dut.raw);
        @(negedge ckl) frame_end = 1'b0;
        $display("code = %0d", code);
        $display("ready = %0d", ready);
        $finish;
    end

endmodule
