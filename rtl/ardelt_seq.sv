// Power-up wait, calibration frame and conversion frames, clocked by CKL.
`timescale 1ns / 1ps
module ardelt_seq #(
    parameter int WAIT_CYCLES = 16,
    parameter int CYCLES = 128
) (
    input  logic ckl,
    input  logic bias_ok,
    output logic reset_n,    // synchronised release of the whole logic
    output logic rst,        // integrator reset, the first clock of a frame
    output logic cal,        // calibration frame
    output logic sample,     // the decision on d is one of the frame's CYCLES
    output logic frame_end   // all CYCLES decisions of the frame are in
);

    // BIAS_OK SYNCHRONISER
    logic sync_first;

    always_ff @(posedge ckl or negedge bias_ok) begin
        if (!bias_ok) begin
            sync_first <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            reset_n <= sync_first;
        end
    end

    // FRAME COUNTER
    // cycle 0 is the reset clock; decisions 0 to CYCLES-1 are taken at the ends of cycles 0 to CYCLES-1
    logic running;
    logic [4:0] wait_count;
    logic [7:0] cycle;

    always_ff @(posedge ckl or negedge reset_n) begin
        if (!reset_n) begin
            running <= 1'b0;
            wait_count <= '0;
            cycle <= '0;
            rst <= 1'b1;
            cal <= 1'b0;
        end else if (!running) begin
            wait_count <= wait_count + 1'b1;
            if (wait_count == WAIT_CYCLES - 1) begin
                running <= 1'b1;
                cal <= 1'b1;
            end
        end else begin
            if (cycle == CYCLES) begin
                cycle <= '0;
                rst <= 1'b1;
                cal <= 1'b0;
            end else begin
                cycle <= cycle + 1'b1;
                rst <= 1'b0;
            end
        end
    end

    assign sample = running && (cycle < CYCLES);
    assign frame_end = running && (cycle == CYCLES);

endmodule
