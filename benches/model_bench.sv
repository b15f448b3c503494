// Converter on the real-number model: the logic counts the model's decisions and prints each code.
`timescale 1ns / 1ps
module model_bench;

    localparam real PERIOD = 7812.5;                 // ns, 128 kHz
    localparam real FRAME = 129 * PERIOD;            // one reset clock and 128 cycles

    // SETTINGS
    // +sine: amplitude (V), bin and record length in conversions, from the first conversion after the gain frame
    // +steps: DC inputs given as +input0=... +input1=..., one a conversion; input0 is converted before the
    // gain frame and the rest after it
    // +calibration_input: the input applied through the offset frame, which CAL shorts
    // +gain_input: the input applied through the gain frame, which GCAL disconnects
    real amplitude = 0.4;
    integer bin = 129;
    integer record = 4096;
    integer sine = 0;
    integer steps = 0;
    real inputs [0:1023];
    real calibration_input = 0.0;
    real gain_input = 0.0;
    integer conversions = 0;
    reg [8*16-1:0] name;
    real value;

    initial begin
        sine = $test$plusargs("sine");
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("bin=%d", bin));
        void'($value$plusargs("record=%d", record));
        void'($value$plusargs("steps=%d", steps));
        void'($value$plusargs("calibration_input=%f", calibration_input));
        void'($value$plusargs("gain_input=%f", gain_input));
        for (int k = 0; k < steps && k < 1024; k++) begin
            $sformat(name, "input%0d=%%f", k);
            if (!$value$plusargs(name, value)) begin
                $display("error: input%0d is missing", k);
                $fatal(1);
            end
            inputs[k] = value;
        end
        conversions = sine ? record : steps;
        if (conversions == 0) begin
            $display("error: neither +sine nor +steps given");
            $fatal(1);
        end
    end

    // CLOCK AND POWER-UP
    logic ckl = 1'b0;
    logic bias_ok = 1'b0;
    always #(PERIOD / 2) ckl = !ckl;
    initial #(60_000) bias_ok = 1'b1;

    // CONVERTER
    logic d;
    logic rst;
    logic cal;
    logic gcal;
    logic gsel;
    logic gain_ok;
    logic ready;
    logic signed [15:0] code;
    real vin;

    ardelt_model modulator (.ckl(ckl), .rst(rst), .cal(cal), .gcal(gcal), .gsel(gsel), .vin(vin), .d(d));
    ardelt_logic logic_core (.ckl(ckl), .bias_ok(bias_ok), .d(d), .rst(rst), .cal(cal), .gcal(gcal),
                             .gsel(gsel), .gain_ok(gain_ok), .ready(ready), .code(code));

    // INPUT
    // Steps count frames from the first conversion, which starts as CAL falls; the sine counts time from the
    // first conversion after the gain frame, which starts as GCAL falls, and is 0 V before it.
    real start = -1.0;
    real sine_start = -1.0;
    integer frame = 0;
    integer index = 0;

    logic calibrating = 1'b0;
    logic gain_frame = 1'b0;

    always @(posedge cal) calibrating = 1'b1;
    always @(negedge cal) if (calibrating && start < 0) start = $realtime;
    always @(posedge gcal) gain_frame = 1'b1;
    always @(negedge gcal) if (gain_frame && sine_start < 0) sine_start = $realtime;

    always @(posedge ckl) begin
        #2;
        if (start < 0)
            vin = calibration_input;
        else if (gcal)
            vin = gain_input;
        else if (sine)
            vin = sine_start < 0 ? 0.0
                  : amplitude * $sin(2.0 * 3.141592653589793 * bin * ($realtime - sine_start) / (record * FRAME));
        else begin
            // the gain frame is the second frame after the offset frame
            frame = int'($floor(($realtime - start) / FRAME));
            index = frame == 0 ? 0 : frame - 1;
            vin = inputs[index < steps ? index : steps - 1];
        end
    end

    // CODES
    // Each line gives the conversion's index, its code and GAIN_OK.
    integer received = 0;

    always @(posedge ckl) begin
        if (ready && !(sine && sine_start < 0)) begin
            $display("code %0d %0d %0d", received, code, gain_ok);
            received = received + 1;
            if (received == conversions) $finish;
        end
    end

endmodule
