// Power-up wait, offset frame, gain frame and conversion frames, clocked by CKL.
`timescale 1ns / 1ps
module ardelt_seq #(
    parameter int WAIT_CYCLES = 16,
    parameter int CYCLES = 128
) (
    input  logic ckl,
    input  logic bias_ok,
    output logic reset_n,    // synchronised release of the whole logic
    output logic rst,        // integrator reset, the first clock of a frame
    output logic cal,        // offset frame
    output logic gcal,       // gain frame
    output logic gsel,       // VREF on the input capacitors, even cycles of the gain frame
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

    // FRAME ORDER
    typedef enum logic [1:0] {
        OFFSET_FRAME,
        FIRST_CONVERSION,
        GAIN_FRAME,
        CONVERSION
    } frame_kind;

    frame_kind frame;
    frame_kind next_frame;

    always_comb begin
        case (frame)
            OFFSET_FRAME: next_frame = FIRST_CONVERSION;
            FIRST_CONVERSION: next_frame = GAIN_FRAME;
            default: next_frame = CONVERSION;
        endcase
    end

    // FRAME COUNTER
    // cycle 0 is the reset clock; decisions 0 to CYCLES-1 are taken at the ends of cycles 0 to CYCLES-1
    logic running;
    logic [4:0] wait_count;
    logic [7:0] cycle;
    logic [7:0] next_cycle;

    assign next_cycle = cycle + 1'b1;

    always_ff @(posedge ckl or negedge reset_n) begin
        if (!reset_n) begin
            running <= 1'b0;
            wait_count <= '0;
            cycle <= '0;
            frame <= OFFSET_FRAME;
            rst <= 1'b1;
            cal <= 1'b0;
            gcal <= 1'b0;
            gsel <= 1'b0;
        end else if (!running) begin
            wait_count <= wait_count + 1'b1;
            if (wait_count == WAIT_CYCLES - 1) begin
                running <= 1'b1;
                cal <= 1'b1;
            end
        end else begin
            if (cycle == CYCLES) begin
                cycle <= '0;
                frame <= next_frame;
                rst <= 1'b1;
                cal <= 1'b0;
                gcal <= next_frame == GAIN_FRAME;
                gsel <= next_frame == GAIN_FRAME;
            end else begin
                cycle <= next_cycle;
                rst <= 1'b0;
                gsel <= gcal && !next_cycle[0] && next_cycle < CYCLES;
            end
        end
    end

    assign sample = running && (cycle < CYCLES);
    assign frame_end = running && (cycle == CYCLES);

endmodule
