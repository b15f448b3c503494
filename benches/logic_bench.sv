// Self-checking bench of the logic around the real-number model: power-up, brown-out, calibration and codes.
`timescale 1ns / 1ps

module logic_channel #(
    parameter NAME = "late",
    parameter real RISE = 200_000.0,      // ns from the clock's start to BIAS_OK rising
    parameter int CONVERSIONS = 36,       // codes checked, over both power-ups where there is a brown-out
    parameter int STRIDE = 1,             // step through the input grid
    parameter int BROWNOUT_AFTER = 0,     // codes before the brown-out, 0 for none
    parameter real OFFSET = 0.0           // input offset of the first integrator (V), 0 for the ideal loop
) (
    input logic ckl,
    output logic done
);

    // LOOP AND SEQUENCE
    localparam real PERIOD = 7812.5;
    localparam int N = 128;
    localparam real VREF = 0.5;
    localparam real A1 = 1.0 / 3.0;
    localparam real A2 = 0.3;
    localparam real A2B2 = 0.2;
    localparam real K1 = 8128.0;
    localparam real STEP = 4064.0;               // codes per unit of u
    localparam int SETTLE = 18;                  // synchroniser and wait, clocks from BIAS_OK to CAL
    localparam int FRAME = N + 1;
    localparam real CLOSED_FORM_TOLERANCE = 1.0e-6;
    localparam real QUANTIZATION_BOUND = 1.0 / (A1 * A2 * K1);
    localparam real ALLOWANCE = 1.0e-9;          // rounding of the real-number model, in u
    localparam real TIE = 1.0e-9;                // V at the comparator
    localparam real CALIBRATION_INPUT = 0.3137;  // V, shorted by CAL

    // INPUT GRID
    localparam int GRID = 36;

    function automatic real grid_input(input int index);
        return -0.44 + 0.0251 * (index % GRID) + 0.000173;
    endfunction

    // CHECKS
    localparam int MODEL_PARAMETERS = 0;
    localparam int RESET_OUTPUTS = 1;
    localparam int WAIT_OUTPUTS = 2;
    localparam int CAL_RISE_CLOCKS = 3;
    localparam int CAL_HIGH_CLOCKS = 4;
    localparam int CAL_ONCE = 5;
    localparam int FIRST_READY_CLOCKS = 6;
    localparam int RST_WIDTH = 7;
    localparam int FRAME_LENGTH = 8;
    localparam int CAL_NO_READY = 9;
    localparam int READY_WIDTH = 10;
    localparam int READY_AT_FRAME_END = 11;
    localparam int READY_ELSEWHERE = 12;
    localparam int CODE_STABLE = 13;
    localparam int CALIBRATION_CLOSED_FORM = 14;
    localparam int CALIBRATION_NONZERO = 15;
    localparam int CALIBRATED_FIRST = 16;
    localparam int NO_READY_AFTER_BROWNOUT = 17;
    localparam int CODE_COUNT = 18;
    localparam int CLOSED_FORM = 19;
    localparam int QUANTIZATION = 20;
    localparam int CALIBRATED_ERROR = 21;
    localparam int COMPARATOR_MARGIN = 22;
    localparam int CODES_CHECKED = 23;
    localparam int CHECKS = 24;

    string names [CHECKS];
    int instances [CHECKS];
    int failures = 0;

    initial begin
        names[MODEL_PARAMETERS] = "model_parameters";
        names[RESET_OUTPUTS] = "reset_outputs";
        names[WAIT_OUTPUTS] = "wait_outputs";
        names[CAL_RISE_CLOCKS] = "cal_rise_clocks";
        names[CAL_HIGH_CLOCKS] = "cal_high_clocks";
        names[CAL_ONCE] = "cal_once";
        names[FIRST_READY_CLOCKS] = "first_ready_clocks";
        names[RST_WIDTH] = "rst_width";
        names[FRAME_LENGTH] = "frame_length";
        names[CAL_NO_READY] = "cal_no_ready";
        names[READY_WIDTH] = "ready_width";
        names[READY_AT_FRAME_END] = "ready_at_frame_end";
        names[READY_ELSEWHERE] = "ready_elsewhere";
        names[CODE_STABLE] = "code_stable";
        names[CALIBRATION_CLOSED_FORM] = "calibration_closed_form";
        names[CALIBRATION_NONZERO] = "calibration_nonzero";
        names[CALIBRATED_FIRST] = "calibrated_first";
        names[NO_READY_AFTER_BROWNOUT] = "no_ready_after_brownout";
        names[CODE_COUNT] = "code_count";
        names[CLOSED_FORM] = "closed_form";
        names[QUANTIZATION] = "quantization";
        names[CALIBRATED_ERROR] = "calibrated_error";
        names[COMPARATOR_MARGIN] = "comparator_margin";
        names[CODES_CHECKED] = "codes_checked";
        for (int i = 0; i < CHECKS; i++) instances[i] = 0;
    end

    task automatic check(input int id, input bit pass, input string detail);
        instances[id] = instances[id] + 1;
        if (!pass) begin
            failures = failures + 1;
            $display("failed check %0s/%0s at %0.3f us: %0s", NAME, names[id], $realtime / 1.0e3, detail);
        end
    endtask

    // CONVERTER
    logic bias_ok;
    logic d;
    logic rst;
    logic cal;
    logic ready;
    logic signed [15:0] code;
    real vin = CALIBRATION_INPUT;

    ardelt_model modulator (.ckl(ckl), .rst(rst), .cal(cal), .vin(vin), .d(d));
    ardelt_logic logic_core (.ckl(ckl), .bias_ok(bias_ok), .d(d), .rst(rst), .cal(cal),
                             .ready(ready), .code(code));

    // MODEL PARAMETERS
    // Plusargs would set every instance alike, so the offset of this channel is set here,
    // after the model has read them and before the first clock edge.
    initial begin
        #0.5;
        if (OFFSET != 0.0) modulator.offset1 = OFFSET;
        #0.5;
        check(MODEL_PARAMETERS,
              modulator.vref == VREF && modulator.a1_input == A1 && modulator.a1_reference == A1
              && modulator.a2_input == A2 && modulator.a2_reference == A2B2
              && modulator.leak1 == 0.0 && modulator.leak2 == 0.0
              && modulator.offset1 == OFFSET && modulator.offset2 == 0.0
              && modulator.limit1 >= 1.0e9 && modulator.limit2 >= 1.0e9
              && modulator.comparator_offset == 0.0
              && modulator.noise_cycle == 0.0 && modulator.noise_frame == 0.0,
              "the model is not the loop that the closed form assumes");
    end

    // BENCH STATE
    int edges = 0;                 // rising clock edges since BIAS_OK rose
    int codes = 0;
    bit cal_seen = 0;              // CAL has risen since BIAS_OK rose
    bit in_cal = 0;
    int cal_clocks = 0;
    bit ready_seen = 0;
    int frame_clocks = 0;          // clocks since the last frame started
    bit frame_overdue = 0;
    bit brownout_seen = 0;
    int readies_since_fall = 0;
    bit calibrated = 0;
    int q_calibration = 0;
    int k = N + 1;                 // decisions counted in this frame, N + 1 when idle
    int s1 = 0;
    int s2 = 0;
    real vin_frame = 0.0;
    real worst_closed_form = 0.0;
    real worst_quantization = 0.0;
    real nearest_tie = 1.0e9;

    logic rst_last;
    logic ready_last;
    logic signed [15:0] code_last;

    // POWER-UP AND BROWN-OUT
    initial begin
        done = 1'b0;
        #1 bias_ok = 1'b0;
        #(RISE - 1.0) bias_ok = 1'b1;
        if (BROWNOUT_AFTER > 0) begin
            wait (codes == BROWNOUT_AFTER);
            #(60.4 * PERIOD) bias_ok = 1'b0;
            #(5.3 * PERIOD) bias_ok = 1'b1;
        end
    end

    always @(posedge bias_ok) begin
        edges = 0;
        cal_seen = 0;
        in_cal = 0;
        ready_seen = 0;
    end

    always @(negedge bias_ok) begin
        if ($realtime > 1.0) brownout_seen = 1;
        readies_since_fall = 0;
        calibrated = 0;
        cal_seen = 0;
        in_cal = 0;
        k = N + 1;
        vin = CALIBRATION_INPUT;
        #10;
        check(RESET_OUTPUTS, rst === 1'b1 && cal === 1'b0 && ready === 1'b0 && code === 16'sd0,
              $sformatf("rst %b cal %b ready %b code %0d just after BIAS_OK fell", rst, cal, ready, code));
    end

    // RESET, BETWEEN EDGES
    always @(negedge ckl) begin
        #3;
        if (bias_ok === 1'b0 && !done)
            check(RESET_OUTPUTS, rst === 1'b1 && cal === 1'b0 && ready === 1'b0 && code === 16'sd0,
                  $sformatf("rst %b cal %b ready %b code %0d in reset", rst, cal, ready, code));
    end

    // EACH RISING EDGE
    // The values before the edge are those the logic samples; the model updates 1 ns after it.
    logic d_edge;
    logic rst_edge;
    logic cal_edge;
    logic powered;
    real x2_edge;
    real u;
    real residual;
    real error;
    bit frame_end;
    int v;
    int q;

    // A channel that has checked all its codes stops checking.
    always @(posedge ckl) if (!done) begin
        d_edge = d;
        rst_edge = rst;
        cal_edge = cal;
        powered = bias_ok;
        x2_edge = modulator.x2;
        frame_end = 0;

        // DECISIONS OF THE FRAME
        v = d_edge ? 1 : -1;
        if (rst_edge === 1'b1) begin
            k = 1;
            s1 = v;
            s2 = v * (N - 1);
        end else if (k < N) begin
            if (!cal_edge) begin
                check(COMPARATOR_MARGIN, x2_edge > TIE || x2_edge < -TIE,
                      $sformatf("x2 = %g V at the comparator", x2_edge));
                if ((x2_edge > 0 ? x2_edge : -x2_edge) < nearest_tie)
                    nearest_tie = x2_edge > 0 ? x2_edge : -x2_edge;
            end
            s1 = s1 + v;
            s2 = s2 + v * (N - 1 - k);
            k = k + 1;
        end else if (k == N) begin
            frame_end = 1;
            k = N + 1;
        end

        #3;
        if (powered !== 1'b1) begin
            check(RESET_OUTPUTS, rst === 1'b1 && cal === 1'b0 && ready === 1'b0 && code === 16'sd0,
                  $sformatf("rst %b cal %b ready %b code %0d in reset", rst, cal, ready, code));
        end else begin
            edges = edges + 1;
            if (ready === 1'b1) readies_since_fall = readies_since_fall + 1;

            // SYNCHRONISER AND WAIT
            if (!cal_seen) begin
                if (cal === 1'b1) begin
                    cal_seen = 1;
                    in_cal = 1;
                    cal_clocks = 1;
                    frame_clocks = 0;
                    frame_overdue = 0;
                    check(CAL_RISE_CLOCKS, edges == SETTLE,
                          $sformatf("CAL rose %0d clocks after BIAS_OK, %0d expected", edges, SETTLE));
                    check(RST_WIDTH, rst === 1'b1, "RST is low on the calibration frame's reset clock");
                end else begin
                    check(WAIT_OUTPUTS, rst === 1'b1 && cal === 1'b0 && ready === 1'b0 && code === 16'sd0,
                          $sformatf("rst %b cal %b ready %b code %0d in the wait", rst, cal, ready, code));
                    if (edges == 2 * SETTLE)
                        check(CAL_RISE_CLOCKS, 0, $sformatf("CAL has not risen %0d clocks after BIAS_OK", edges));
                end
            end else begin
                // CALIBRATION FRAME
                if (in_cal) begin
                    if (cal === 1'b1) begin
                        cal_clocks = cal_clocks + 1;
                        if (cal_clocks == 2 * FRAME)
                            check(CAL_HIGH_CLOCKS, 0, "CAL is still high after two frames");
                    end else begin
                        in_cal = 0;
                        check(CAL_HIGH_CLOCKS, cal_clocks == FRAME,
                              $sformatf("CAL high for %0d clocks, %0d expected", cal_clocks, FRAME));
                        if (brownout_seen)
                            check(NO_READY_AFTER_BROWNOUT, readies_since_fall == 0,
                                  $sformatf("%0d READY pulses between the brown-out and the end of calibration",
                                            readies_since_fall));
                    end
                end else begin
                    check(CAL_ONCE, cal === 1'b0, "CAL high again after the calibration frame");
                end
                check(CAL_NO_READY, !(cal === 1'b1 && ready === 1'b1), "READY high while CAL is high");

                // FRAMES
                frame_clocks = frame_clocks + 1;
                if (frame_clocks == 1)
                    check(RST_WIDTH, rst === 1'b0, "RST high for more than one clock");
                if (rst === 1'b1 && rst_last === 1'b0) begin
                    check(FRAME_LENGTH, frame_clocks == FRAME && frame_end,
                          $sformatf("RST rose %0d clocks after the frame started, %0d expected", frame_clocks, FRAME));
                    frame_clocks = 0;
                    frame_overdue = 0;
                end else if (frame_clocks > FRAME && !frame_overdue) begin
                    frame_overdue = 1;
                    check(FRAME_LENGTH, 0, $sformatf("no RST %0d clocks after the frame started", FRAME));
                end

                // READY
                if (ready_last === 1'b1)
                    check(READY_WIDTH, ready === 1'b0, "READY high for more than one clock");
                if (frame_end) begin
                    check(READY_AT_FRAME_END, ready === (cal_edge === 1'b1 ? 1'b0 : 1'b1),
                          $sformatf("READY %b at the end of a %0s frame", ready,
                                    cal_edge === 1'b1 ? "calibration" : "conversion"));
                end else begin
                    check(READY_ELSEWHERE, ready === 1'b0, "READY high away from the end of a conversion frame");
                end
                if (ready === 1'b1 && !ready_seen) begin
                    ready_seen = 1;
                    check(FIRST_READY_CLOCKS, edges == SETTLE + 2 * FRAME,
                          $sformatf("first READY %0d clocks after BIAS_OK, %0d expected", edges, SETTLE + 2 * FRAME));
                end
                if (!ready_seen && edges == 2 * (SETTLE + 2 * FRAME))
                    check(FIRST_READY_CLOCKS, 0, $sformatf("no READY %0d clocks after BIAS_OK", edges));
            end

            // CODE
            check(CODE_STABLE, code === code_last || ready === 1'b1,
                  $sformatf("CODE moved from %0d to %0d without READY", code_last, code));

            // FRAME END
            if (frame_end) begin
                u = ((cal_edge === 1'b1 ? 0.0 : vin_frame) + OFFSET) / VREF;
                q = (s2 + 2 * s1) / 2;
                residual = u * K1 - (s2 + 2 * s1 + x2_edge / VREF / (A1 * A2));
                if ((residual > 0 ? residual : -residual) > worst_closed_form)
                    worst_closed_form = residual > 0 ? residual : -residual;
                if (cal_edge === 1'b1) begin
                    check(CALIBRATION_CLOSED_FORM, residual < CLOSED_FORM_TOLERANCE && residual > -CLOSED_FORM_TOLERANCE,
                          $sformatf("u K1 - (S2 + 2 S1 + x2/(a1 a2)) = %g over the calibration frame", residual));
                    q_calibration = q;
                    calibrated = 1;
                    if (OFFSET != 0.0)
                        check(CALIBRATION_NONZERO, q != 0, "q_cal is 0 where the offset should move it");
                end else begin
                    check(CALIBRATED_FIRST, calibrated, "a code before any calibration frame since power-up");
                    check(CODE_COUNT, code === 16'(q - q_calibration),
                          $sformatf("CODE %0d, the bench counts %0d less %0d", code, q, q_calibration));
                    check(CLOSED_FORM, residual < CLOSED_FORM_TOLERANCE && residual > -CLOSED_FORM_TOLERANCE,
                          $sformatf("u K1 - (S2 + 2 S1 + x2/(a1 a2)) = %g at %g V", residual, vin_frame));
                    if (vin_frame / VREF <= 0.8 && vin_frame / VREF >= -0.8) begin
                        if (OFFSET == 0.0) begin
                            error = u - (code + q_calibration) / STEP;
                            check(QUANTIZATION, (error > 0 ? error : -error) <= QUANTIZATION_BOUND + ALLOWANCE,
                                  $sformatf("u - q/4064 = %g at %g V", error, vin_frame));
                        end else begin
                            // both frames leave a quantization error
                            error = vin_frame / VREF - code / STEP;
                            check(CALIBRATED_ERROR, (error > 0 ? error : -error) <= 2.0 * QUANTIZATION_BOUND + ALLOWANCE,
                                  $sformatf("u - CODE/4064 = %g at %g V", error, vin_frame));
                        end
                        if ((error > 0 ? error : -error) > worst_quantization)
                            worst_quantization = error > 0 ? error : -error;
                    end
                    codes = codes + 1;
                end
                if (codes < CONVERSIONS) begin
                    vin = grid_input(codes * STRIDE);
                    vin_frame = vin;
                end else begin
                    done = 1'b1;
                end
            end
        end
        rst_last = rst;
        ready_last = ready;
        code_last = code;
    end

    // END OF RUN
    task automatic finish_checks();
        check(CODES_CHECKED, codes == CONVERSIONS, $sformatf("%0d codes checked, %0d planned", codes, CONVERSIONS));
        $display("channel %0s: %0d codes, worst |u K1 - closed form| %.3g, worst quantization error %.4g of u, nearest comparator tie %.3g V, q_cal %0d",
                 NAME, codes, worst_closed_form, worst_quantization, nearest_tie, q_calibration);
    endtask

endmodule


module logic_bench;

    localparam real PERIOD = 7812.5;
    localparam real LIMIT = 60.0e6;     // ns; the longest channel needs about 38 ms

    logic ckl = 1'b0;
    always #(PERIOD / 2) ckl = !ckl;

    // CHANNELS
    logic late_done;
    logic early_done;
    logic brownout_done;
    logic offset_done;

    logic_channel #(.NAME("late"), .RISE(200_000.0), .CONVERSIONS(36), .STRIDE(1))
        late (.ckl(ckl), .done(late_done));
    logic_channel #(.NAME("early"), .RISE(3.3 * PERIOD), .CONVERSIONS(8), .STRIDE(7))
        early (.ckl(ckl), .done(early_done));
    logic_channel #(.NAME("brownout"), .RISE(4.7 * PERIOD), .CONVERSIONS(7), .STRIDE(5), .BROWNOUT_AFTER(3))
        brownout (.ckl(ckl), .done(brownout_done));
    logic_channel #(.NAME("offset"), .RISE(2.6 * PERIOD), .CONVERSIONS(6), .STRIDE(11), .BROWNOUT_AFTER(2),
                    .OFFSET(3.1e-3))
        offset (.ckl(ckl), .done(offset_done));

    // SUMMARY
    int failures;
    int instances;

    initial begin
        #1;
        while (!(late_done && early_done && brownout_done && offset_done) && $realtime < LIMIT)
            #(PERIOD);
        failures = 0;
        if (!(late_done && early_done && brownout_done && offset_done)) begin
            failures = failures + 1;
            $display("failed check timeout: the channels did not finish in %0.1f ms", LIMIT / 1.0e6);
        end
        late.finish_checks();
        early.finish_checks();
        brownout.finish_checks();
        offset.finish_checks();
        for (int i = 0; i < late.CHECKS; i++) begin
            instances = late.instances[i] + early.instances[i] + brownout.instances[i] + offset.instances[i];
            $display("check %0s: %0d instances", late.names[i], instances);
        end
        failures = failures + late.failures + early.failures + brownout.failures + offset.failures;
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
