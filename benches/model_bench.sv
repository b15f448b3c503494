// Converter on the real-number model: the logic counts the model's decisions and prints each code.
`timescale 1ns / 1ps
module model_bench;

    localparam real PERIOD = 7812.5;                 // ns, 128 kHz
    localparam real FRAME = 129 * PERIOD;            // one reset clock and 128 cycles

    // SETTINGS
    // +sine: amplitude (V), bin and record length in conversions
    // +steps: DC inputs given as +input0=... +input1=..., one a conversion
    // +calibration_input: the input applied through the calibration frame, which CAL shorts
    real amplitude = 0.4;
    integer bin = 129;
    integer record = 4096;
    integer sine = 0;
    integer steps = 0;
    real inputs [0:1023];
    real calibration_input = 0.0;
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
    logic ready;
    logic signed [15:0] code;
    real vin;

    ardelt_model modulator (.ckl(ckl), .rst(rst), .cal(cal), .vin(vin), .d(d));
    ardelt_logic logic_core (.ckl(ckl), .bias_ok(bias_ok), .d(d), .rst(rst), .cal(cal),
                             .ready(ready), .code(code));

    // INPUT
    // Time counts from the first conversion frame, which starts as CAL falls.
    real start = -1.0;
    integer frame = 0;

    logic calibrating = 1'b0;

    always @(posedge cal) calibrating = 1'b1;
    always @(negedge cal) if (calibrating && start < 0) start = $realtime;

    always @(posedge ckl) begin
        #2;
        if (start < 0)
            vin = calibration_input;
        else begin
            frame = int'($floor(($realtime - start) / FRAME));
            if (sine)
                vin = amplitude * $sin(2.0 * 3.141592653589793 * bin * ($realtime - start) / (record * FRAME));
            else
                vin = inputs[frame < steps ? frame : steps - 1];
        end
    end

    // CODES
    integer received = 0;

    always @(posedge ckl) begin
        if (ready) begin
            $display("code %0d %0d", received, code);
            received = received + 1;
            if (received == conversions) $finish;
        end
    end

endmodule
