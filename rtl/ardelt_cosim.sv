// One input and one output vector around the logic, for ngspice's d_cosim.
`timescale 1ns / 1ps
module ardelt_cosim (
    input  logic [2:0] inputs,     // {ckl, bias_ok, d}
    output logic [21:0] outputs    // {rst, cal, gcal, gsel, gain_ok, ready, code}
);

    logic rst;
    logic cal;
    logic gcal;
    logic gsel;
    logic gain_ok;
    logic ready;
    logic signed [15:0] code;

    ardelt_logic logic_core (
        .ckl(inputs[2]),
        .bias_ok(inputs[1]),
        .d(inputs[0]),
        .rst(rst),
        .cal(cal),
        .gcal(gcal),
        .gsel(gsel),
        .gain_ok(gain_ok),
        .ready(ready),
        .code(code)
    );

    assign outputs = {rst, cal, gcal, gsel, gain_ok, ready, code};

    // PROGRESS
    // The whole-converter run takes many minutes, so the wrapper reports simulated time on standard error.
    int unsigned clocks = 0;

    always @(posedge inputs[2]) begin
        clocks <= clocks + 1;
        if (clocks % 16 == 0)
            $fdisplay(32'h8000_0002, "ardelt: %0.3f ms simulated", $realtime / 1.0e6);
    end

endmodule
