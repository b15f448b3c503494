// Sequencer and decimator of the Ardelt converter.
`timescale 1ns / 1ps
module ardelt_logic (
    input  logic ckl,
    input  logic bias_ok,
    input  logic d,
    output logic rst,
    output logic cal,
    output logic gcal,
    output logic gsel,
    output logic gain_ok,
    output logic ready,
    output logic signed [15:0] code
);

    logic reset_n;
    logic sample;
    logic frame_end;

    ardelt_seq sequencer (
        .ckl(ckl),
        .bias_ok(bias_ok),
        .reset_n(reset_n),
        .rst(rst),
        .cal(cal),
        .gcal(gcal),
        .gsel(gsel),
        .sample(sample),
        .frame_end(frame_end)
    );

    ardelt_decim decimator (
        .ckl(ckl),
        .reset_n(reset_n),
        .d(d),
        .sample(sample),
        .frame_end(frame_end),
        .cal(cal),
        .gcal(gcal),
        .code(code),
        .ready(ready),
        .gain_ok(gain_ok)
    );

endmodule
