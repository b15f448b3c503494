// Real-number model of the Ardelt modulator: two switched-capacitor integrators and the comparator.
`timescale 1ns / 1ps
module ardelt_model (
    input  logic ckl,
    input  logic rst,
    input  logic cal,
    input  logic gcal,
    input  logic gsel,
    input  real  vin,      // VINP - VINN
    output logic d
);

    // PARAMETERS
    // Ideal loop by default; the benches pass the corner's measured values as plusargs.
    real vref = 0.5;
    real a1_input = 1.0 / 3.0;
    real a1_reference = 1.0 / 3.0;
    real leak1 = 0.0;
    real offset1 = 0.0;
    real limit1 = 1.0e9;
    real a2_input = 0.3;
    real a2_reference = 0.2;
    real leak2 = 0.0;
    real offset2 = 0.0;
    real limit2 = 1.0e9;
    real comparator_offset = 0.0;
    real noise_cycle = 0.0;
    real noise_frame = 0.0;
    integer seed = 1;

    initial begin
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("a1_input=%f", a1_input));
        void'($value$plusargs("a1_reference=%f", a1_reference));
        void'($value$plusargs("leak1=%f", leak1));
        void'($value$plusargs("offset1=%f", offset1));
        void'($value$plusargs("limit1=%f", limit1));
        void'($value$plusargs("a2_input=%f", a2_input));
        void'($value$plusargs("a2_reference=%f", a2_reference));
        void'($value$plusargs("leak2=%f", leak2));
        void'($value$plusargs("offset2=%f", offset2));
        void'($value$plusargs("limit2=%f", limit2));
        void'($value$plusargs("comparator_offset=%f", comparator_offset));
        void'($value$plusargs("noise_cycle=%f", noise_cycle));
        void'($value$plusargs("noise_frame=%f", noise_frame));
        void'($value$plusargs("seed=%d", seed));
    end

    // NOISE
    // One standard normal draw a call, in millionths from the integer generator.
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real clip(input real x, input real limit);
        return x > limit ? limit : (x < -limit ? -limit : x);
    endfunction

    // STATE
    real x1 = 0.0;
    real x2 = 0.0;
    real sampled = 0.0;       // input held on Cs1 since PH1
    real held = 0.0;          // x1 held on Cs2 since PH1
    real frame_noise = 0.0;   // amplifier noise of this conversion, input-referred
    real v;

    initial d = 1'b1;

    // PH1: SAMPLE AND COMPARE
    // CKL is low in PH1. The calibration short leaves only the noise on Cs1; in the gain frame the input is
    // disconnected and Cs1 takes VREF in the cycles that GSEL marks and nothing in the others.
    always @(negedge ckl) begin
        sampled = (gcal ? (gsel ? vref : 0.0) : (cal ? 0.0 : vin)) + noise_cycle * gaussian();
        held = x1;
        d <= rst ? 1'b1 : (x2 + comparator_offset > 0.0);
    end

    // PH2: INTEGRATE
    // RST changes on the CKL edge that starts PH2, so the update waits one step for its new value.
    always @(posedge ckl) begin
        #1;
        if (rst) begin
            x1 = 0.0;
            x2 = 0.0;
            frame_noise = noise_frame * gaussian();
        end else begin
            v = d ? 1.0 : -1.0;
            x1 = clip((1.0 - leak1) * x1 + a1_input * (sampled + offset1 + frame_noise)
                      - a1_reference * v * vref, limit1);
            x2 = clip((1.0 - leak2) * x2 + a2_input * (held + offset2)
                      - a2_reference * v * vref, limit2);
        end
    end

endmodule
