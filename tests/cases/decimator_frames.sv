// Decimator fed frames of decisions from a file, printing its outputs after each frame.
`timescale 1ns / 1ps
module decimator_frames;

    localparam int CYCLES = 128;
    localparam int MOST = 2048;

    // FRAMES
    // Each word is a kind (0 conversion, 1 offset frame, 2 gain frame, 3 reset) above the frame's
    // decisions, decision 0 in bit 127.
    localparam logic [1:0] CONVERSION = 2'd0;
    localparam logic [1:0] OFFSET = 2'd1;
    localparam logic [1:0] GAIN = 2'd2;
    localparam logic [1:0] RESET = 2'd3;

    logic [CYCLES+1:0] frames [0:MOST-1];
    string file;
    int count;

    logic ckl = 1'b0;
    logic reset_n = 1'b0;
    logic d = 1'b0;
    logic sample = 1'b0;
    logic frame_end = 1'b0;
    logic cal = 1'b0;
    logic gcal = 1'b0;
    logic signed [15:0] code;
    logic ready;
    logic gain_ok;

    ardelt_decim dut (.*);

    always #5 ckl = ~ckl;

    // DIVISION
    // Clocks from the end of a gain frame until the quotient is whole, 0 where no division starts.
    int clocks_since_gain = -1;
    bit dividing = 0;
    always @(posedge ckl) begin
        #1;
        if (clocks_since_gain >= 0) begin
            clocks_since_gain = clocks_since_gain + 1;
            if (dut.steps != 0) begin
                dividing = 1;
            end else begin
                $display("divided %0d", dividing ? clocks_since_gain : 0);
                clocks_since_gain = -1;
                dividing = 0;
            end
        end
    end

    initial begin
        if (!$value$plusargs("frames=%s", file) || !$value$plusargs("count=%d", count)) begin
            $display("error: +frames=FILE and +count=N are needed");
            $fatal(1);
        end
        $readmemh(file, frames, 0, count - 1);
        @(negedge ckl) reset_n = 1'b1;
        for (int i = 0; i < count; i++) begin
            if (frames[i][CYCLES+1:CYCLES] === RESET) begin
                reset_n = 1'b0;
                @(negedge ckl) reset_n = 1'b1;
                $display("frame %0d reset", i);
                continue;
            end
            cal = frames[i][CYCLES+1:CYCLES] === OFFSET;
            gcal = frames[i][CYCLES+1:CYCLES] === GAIN;
            sample = 1'b1;
            for (int k = 0; k < CYCLES; k++) begin
                d = frames[i][CYCLES-1-k];
                @(negedge ckl);
            end
            sample = 1'b0;
            frame_end = 1'b1;
            if (gcal) clocks_since_gain = 0;
            @(negedge ckl);
            frame_end = 1'b0;
            $display("frame %0d kind %0d ready %0d code %0d gain_ok %0d gain %0d", i,
                     frames[i][CYCLES+1:CYCLES], ready, code, gain_ok, dut.gain);
            cal = 1'b0;
            gcal = 1'b0;
        end
        $finish;
    end

endmodule
