// Self-checking bench of the logic around the real-number model: power-up, brown-out, calibration, gain and codes.
`timescale 1ns / 1ps

module logic_channel #(
    parameter NAME = "late",
    parameter real RISE = 200_000.0,      // ns from the clock's start to BIAS_OK rising
    parameter int CONVERSIONS = 36,       // codes checked, over both power-ups where there is a brown-out
    parameter int STRIDE = 1,             // step through the input grid
    parameter int BROWNOUT_AFTER = 0,     // codes before a brown-out in a conversion, 0 for none
    parameter BROWNOUT_IN = "",           // "gain_frame" or "division" for a brown-out there
    parameter real OFFSET = 0.0,          // input offset of the first integrator (V), 0 for the ideal loop
    parameter real GAIN = 1.0,            // input gain of the first integrator over its DAC gain
    parameter int STUCK = -1,             // D into the logic held at 0 or 1 through the gain frame, -1 for none
    parameter bit ACCEPTED = 1,           // the gain frame's difference falls in the window
    parameter int GAIN_FRAMES = 1         // gain frames completed, over both power-ups where there is a brown-out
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
    localparam real GAIN_INPUT = -0.3791;        // V, disconnected by GCAL

    // GAIN CALIBRATION
    // The even cycles of the gain frame sample VREF; the sample of cycle k has weight N - 1 - k.
    localparam int GAIN_WEIGHT = (N / 2) * (N / 2);      // 4096
    localparam int GAIN_TARGET = GAIN_WEIGHT / 2;        // q_gain - q_cal of the ideal loop, 2048
    localparam int GAIN_WINDOW = 128;
    localparam longint UNITY = 65536;

    function automatic longint gain_word(input int difference);
        if (difference - GAIN_TARGET > GAIN_WINDOW || GAIN_TARGET - difference > GAIN_WINDOW)
            return UNITY;
        return (GAIN_TARGET * UNITY + difference / 2) / difference;
    endfunction

    function automatic longint gain_code(input int centred, input longint word);
        return (centred * word + UNITY / 2) >>> 16;
    endfunction

    // Worst |u - CODE/4064| after the gain correction, with each of q - q_cal and q_gain - q_cal
    // off by up to two frames' quantization, and one code for the rounding of K and of CODE.
    function automatic real corrected_bound(input real u);
        real spread = 2.0 * STEP * QUANTIZATION_BOUND;
        real worst = 0.0;
        real value;
        for (int i = 0; i < 4; i++) begin
            value = (STEP * GAIN * u + (i % 2 == 0 ? spread : -spread)) * GAIN_TARGET
                    / (GAIN_TARGET * GAIN + (i / 2 == 0 ? spread : -spread)) - STEP * u;
            if ((value > 0 ? value : -value) > worst) worst = value > 0 ? value : -value;
        end
        return (worst + 1.0) / STEP;
    endfunction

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
    localparam int GCAL_RISE_CLOCKS = 24;
    localparam int GCAL_HIGH_CLOCKS = 25;
    localparam int GCAL_ONCE = 26;
    localparam int GSEL_PATTERN = 27;
    localparam int GAIN_CLOSED_FORM = 28;
    localparam int GAIN_WINDOW_EXPECTED = 29;
    localparam int GAIN_WORD = 30;
    localparam int GAIN_OK = 31;
    localparam int GAIN_CORRECTED_ERROR = 32;
    localparam int BROWNOUT_PLACE = 33;
    localparam int BROWNOUT_CLEARS = 34;
    localparam int GAIN_FRAMES_CHECKED = 35;
    localparam int GAIN_CODES_CHECKED = 36;
    localparam int CHECKS = 37;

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
        names[GCAL_RISE_CLOCKS] = "gcal_rise_clocks";
        names[GCAL_HIGH_CLOCKS] = "gcal_high_clocks";
        names[GCAL_ONCE] = "gcal_once";
        names[GSEL_PATTERN] = "gsel_pattern";
        names[GAIN_CLOSED_FORM] = "gain_closed_form";
        names[GAIN_WINDOW_EXPECTED] = "gain_window";
        names[GAIN_WORD] = "gain_word";
        names[GAIN_OK] = "gain_ok";
        names[GAIN_CORRECTED_ERROR] = "gain_corrected_error";
        names[BROWNOUT_PLACE] = "brownout_place";
        names[BROWNOUT_CLEARS] = "brownout_clears";
        names[GAIN_FRAMES_CHECKED] = "gain_frames_checked";
        names[GAIN_CODES_CHECKED] = "gain_codes_checked";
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
    logic model_d;
    logic d;
    logic rst;
    logic cal;
    logic gcal;
    logic gsel;
    logic gain_ok;
    logic ready;
    logic signed [15:0] code;
    real vin = CALIBRATION_INPUT;

    ardelt_model modulator (.ckl(ckl), .rst(rst), .cal(cal), .gcal(gcal), .gsel(gsel), .vin(vin), .d(model_d));
    ardelt_logic logic_core (.ckl(ckl), .bias_ok(bias_ok), .d(d), .rst(rst), .cal(cal), .gcal(gcal),
                             .gsel(gsel), .gain_ok(gain_ok), .ready(ready), .code(code));

    // A stuck comparator in the gain frame only, as the window must catch it.
    assign d = (STUCK >= 0 && gcal === 1'b1) ? STUCK[0] : model_d;

    // The outputs of the logic in reset and in the wait.
    function automatic bit idle_outputs();
        return rst === 1'b1 && cal === 1'b0 && gcal === 1'b0 && gsel === 1'b0 && gain_ok === 1'b0
               && ready === 1'b0 && code === 16'sd0;
    endfunction

    function automatic string outputs_text();
        return $sformatf("rst %b cal %b gcal %b gsel %b gain_ok %b ready %b code %0d",
                         rst, cal, gcal, gsel, gain_ok, ready, code);
    endfunction

    // MODEL PARAMETERS
    // Plusargs would set every instance alike, so the offset and gain of this channel are set here,
    // after the model has read them and before the first clock edge.
    initial begin
        #0.5;
        if (OFFSET != 0.0) modulator.offset1 = OFFSET;
        if (GAIN != 1.0) modulator.a1_input = A1 * GAIN;
        #0.5;
        check(MODEL_PARAMETERS,
              modulator.vref == VREF && modulator.a1_input == A1 * GAIN && modulator.a1_reference == A1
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
    bit gcal_seen = 0;             // GCAL has risen since BIAS_OK rose
    bit in_gcal = 0;
    int gcal_clocks = 0;
    int cycle_now = 0;             // cycle of the frame that the last edge started
    int gain_frames = 0;
    int gain_codes = 0;
    int gain_difference = 0;       // q_gain - q_cal of the last gain frame
    bit gain_accepted = 0;
    longint gain_expected = UNITY;
    bit gain_ok_expected = 0;
    real worst_corrected = 0.0;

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
        end else if (BROWNOUT_IN == "gain_frame") begin
            @(posedge gcal);
            #(70.4 * PERIOD) bias_ok = 1'b0;
            #(5.3 * PERIOD) bias_ok = 1'b1;
        end else if (BROWNOUT_IN == "division") begin
            // the divider runs for 18 clocks from the end of the gain frame
            @(negedge gcal);
            #(9.4 * PERIOD) bias_ok = 1'b0;
            #(5.3 * PERIOD) bias_ok = 1'b1;
        end
    end

    always @(posedge bias_ok) begin
        edges = 0;
        cal_seen = 0;
        in_cal = 0;
        gcal_seen = 0;
        in_gcal = 0;
        ready_seen = 0;
    end

    always @(negedge bias_ok) begin
        if ($realtime > 1.0) begin
            brownout_seen = 1;
            if (BROWNOUT_IN == "gain_frame")
                check(BROWNOUT_PLACE, gcal === 1'b1, "BIAS_OK fell outside the gain frame");
            else if (BROWNOUT_IN == "division")
                check(BROWNOUT_PLACE, logic_core.decimator.steps != 0 && gain_ok === 1'b0,
                      "BIAS_OK fell where the divider was not running");
            else
                check(BROWNOUT_PLACE, cal === 1'b0 && gcal === 1'b0 && gain_ok === (ACCEPTED ? 1'b1 : 1'b0),
                      $sformatf("BIAS_OK fell outside a conversion that follows the gain frame (%0s)", outputs_text()));
        end
        readies_since_fall = 0;
        calibrated = 0;
        cal_seen = 0;
        in_cal = 0;
        gcal_seen = 0;
        in_gcal = 0;
        gain_accepted = 0;
        gain_expected = UNITY;
        gain_ok_expected = 0;
        k = N + 1;
        vin = CALIBRATION_INPUT;
        #10;
        check(RESET_OUTPUTS, idle_outputs(), $sformatf("%0s just after BIAS_OK fell", outputs_text()));
        check(BROWNOUT_CLEARS, logic_core.decimator.gain == UNITY && logic_core.decimator.offset == 0
                               && logic_core.decimator.accepted === 1'b0 && logic_core.decimator.steps == 0,
              $sformatf("K %0d, q_cal %0d, accepted %b and %0d divider steps just after BIAS_OK fell",
                        logic_core.decimator.gain, logic_core.decimator.offset,
                        logic_core.decimator.accepted, logic_core.decimator.steps));
    end

    // RESET, BETWEEN EDGES
    always @(negedge ckl) begin
        #3;
        if (bias_ok === 1'b0 && !done)
            check(RESET_OUTPUTS, idle_outputs(), $sformatf("%0s in reset", outputs_text()));
    end

    // EACH RISING EDGE
    // The values before the edge are those the logic samples; the model updates 1 ns after it.
    logic d_edge;
    logic rst_edge;
    logic cal_edge;
    logic gcal_edge;
    logic powered;
    real x2_edge;
    real u;
    real residual;
    real error;
    bit frame_end;
    int v;
    int q;
    real pattern;
    real bound;
    longint expected;

    // A channel that has checked all its codes stops checking.
    always @(posedge ckl) if (!done) begin
        d_edge = d;
        rst_edge = rst;
        cal_edge = cal;
        gcal_edge = gcal;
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
            // the offset and gain frames of the ideal loop may tie exactly, which the model breaks alike
            if (!cal_edge && !gcal_edge) begin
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
            check(RESET_OUTPUTS, idle_outputs(), $sformatf("%0s in reset", outputs_text()));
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
                    check(WAIT_OUTPUTS, idle_outputs(), $sformatf("%0s in the wait", outputs_text()));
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

                // GAIN FRAME
                if (!gcal_seen) begin
                    if (gcal === 1'b1) begin
                        gcal_seen = 1;
                        in_gcal = 1;
                        gcal_clocks = 1;
                        check(GCAL_RISE_CLOCKS, edges == SETTLE + 2 * FRAME && rst === 1'b1 && cal === 1'b0,
                              $sformatf("GCAL rose %0d clocks after BIAS_OK with RST %b and CAL %b, %0d expected",
                                        edges, rst, cal, SETTLE + 2 * FRAME));
                    end else if (edges == 2 * (SETTLE + 3 * FRAME)) begin
                        check(GCAL_RISE_CLOCKS, 0, $sformatf("GCAL has not risen %0d clocks after BIAS_OK", edges));
                    end
                end else if (in_gcal) begin
                    if (gcal === 1'b1) begin
                        gcal_clocks = gcal_clocks + 1;
                        if (gcal_clocks == 2 * FRAME)
                            check(GCAL_HIGH_CLOCKS, 0, "GCAL is still high after two frames");
                    end else begin
                        in_gcal = 0;
                        check(GCAL_HIGH_CLOCKS, gcal_clocks == FRAME,
                              $sformatf("GCAL high for %0d clocks, %0d expected", gcal_clocks, FRAME));
                    end
                end else begin
                    check(GCAL_ONCE, gcal === 1'b0, "GCAL high again after the gain frame");
                end

                // GSEL IN THE EVEN CYCLES OF THE GAIN FRAME
                cycle_now = rst === 1'b1 ? 0 : cycle_now + 1;
                check(GSEL_PATTERN, gsel === ((gcal === 1'b1 && cycle_now % 2 == 0 && cycle_now < N) ? 1'b1 : 1'b0),
                      $sformatf("GSEL %b in cycle %0d with GCAL %b", gsel, cycle_now, gcal));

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
                    check(READY_AT_FRAME_END, ready === ((cal_edge === 1'b1 || gcal_edge === 1'b1) ? 1'b0 : 1'b1),
                          $sformatf("READY %b at the end of a %0s frame", ready,
                                    cal_edge === 1'b1 ? "calibration" : (gcal_edge === 1'b1 ? "gain" : "conversion")));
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
                pattern = gcal_edge === 1'b1 ? GAIN_WEIGHT / K1 : 0.0;
                u = (((cal_edge === 1'b1 || gcal_edge === 1'b1) ? 0.0 : vin_frame) + OFFSET) / VREF;
                q = (s2 + 2 * s1) / 2;
                residual = GAIN * (u + pattern) * K1 - (s2 + 2 * s1 + x2_edge / VREF / (A1 * A2));
                if (!(STUCK >= 0 && gcal_edge === 1'b1) && (residual > 0 ? residual : -residual) > worst_closed_form)
                    worst_closed_form = residual > 0 ? residual : -residual;
                if (cal_edge === 1'b1) begin
                    check(CALIBRATION_CLOSED_FORM, residual < CLOSED_FORM_TOLERANCE && residual > -CLOSED_FORM_TOLERANCE,
                          $sformatf("u K1 - (S2 + 2 S1 + x2/(a1 a2)) = %g over the calibration frame", residual));
                    q_calibration = q;
                    calibrated = 1;
                    if (OFFSET != 0.0)
                        check(CALIBRATION_NONZERO, q != 0, "q_cal is 0 where the offset should move it");
                end else if (gcal_edge === 1'b1) begin
                    // a stuck comparator leaves the loop's own decisions, so the closed form does not apply
                    if (STUCK < 0)
                        check(GAIN_CLOSED_FORM, residual < CLOSED_FORM_TOLERANCE && residual > -CLOSED_FORM_TOLERANCE,
                              $sformatf("g (u K1 + 4096) - (S2 + 2 S1 + x2/(a1 a2)) = %g over the gain frame", residual));
                    gain_frames = gain_frames + 1;
                    gain_difference = q - q_calibration;
                    gain_expected = gain_word(gain_difference);
                    gain_accepted = gain_difference - GAIN_TARGET <= GAIN_WINDOW && GAIN_TARGET - gain_difference <= GAIN_WINDOW;
                    check(GAIN_WINDOW_EXPECTED, gain_accepted == ACCEPTED,
                          $sformatf("q_gain - q_cal = %0d, %0s the window where the channel expects it %0s", gain_difference,
                                    gain_accepted ? "inside" : "outside", ACCEPTED ? "inside" : "outside"));
                end else begin
                    check(CALIBRATED_FIRST, calibrated, "a code before any calibration frame since power-up");
                    check(GAIN_WORD, logic_core.decimator.gain == gain_expected,
                          $sformatf("K %0d, the bench expects %0d from q_gain - q_cal = %0d",
                                    logic_core.decimator.gain, gain_expected, gain_difference));
                    expected = gain_code(q - q_calibration, gain_expected);
                    check(CODE_COUNT, code === 16'(expected),
                          $sformatf("CODE %0d, the bench counts %0d less %0d and K %0d gives %0d",
                                    code, q, q_calibration, gain_expected, expected));
                    check(CLOSED_FORM, residual < CLOSED_FORM_TOLERANCE && residual > -CLOSED_FORM_TOLERANCE,
                          $sformatf("g u K1 - (S2 + 2 S1 + x2/(a1 a2)) = %g at %g V", residual, vin_frame));
                    if (gain_accepted) gain_ok_expected = 1;
                    if (GAIN * vin_frame / VREF <= 0.8 && GAIN * vin_frame / VREF >= -0.8) begin
                        if (OFFSET == 0.0) begin
                            error = GAIN * u - q / STEP;
                            check(QUANTIZATION, (error > 0 ? error : -error) <= QUANTIZATION_BOUND + ALLOWANCE,
                                  $sformatf("g u - q/4064 = %g at %g V", error, vin_frame));
                            if ((error > 0 ? error : -error) > worst_quantization)
                                worst_quantization = error > 0 ? error : -error;
                        end
                        if (gain_accepted) begin
                            error = vin_frame / VREF - code / STEP;
                            bound = corrected_bound(vin_frame / VREF);
                            check(GAIN_CORRECTED_ERROR, (error > 0 ? error : -error) <= bound + ALLOWANCE,
                                  $sformatf("u - CODE/4064 = %g at %g V, bound %g", error, vin_frame, bound));
                            if ((error > 0 ? error : -error) > worst_corrected)
                                worst_corrected = error > 0 ? error : -error;
                            gain_codes = gain_codes + 1;
                        end else if (OFFSET != 0.0) begin
                            // both frames leave a quantization error
                            error = GAIN * vin_frame / VREF - code / STEP;
                            check(CALIBRATED_ERROR, (error > 0 ? error : -error) <= 2.0 * QUANTIZATION_BOUND + ALLOWANCE,
                                  $sformatf("g u - CODE/4064 = %g at %g V", error, vin_frame));
                            if ((error > 0 ? error : -error) > worst_quantization)
                                worst_quantization = error > 0 ? error : -error;
                        end
                    end
                    codes = codes + 1;
                end
                if (codes < CONVERSIONS) begin
                    vin_frame = grid_input(codes * STRIDE);
                    vin = gcal === 1'b1 ? GAIN_INPUT : vin_frame;
                end else begin
                    done = 1'b1;
                end
            end

            // GAIN_OK
            check(GAIN_OK, gain_ok === gain_ok_expected,
                  $sformatf("GAIN_OK %b, %b expected, READY %b", gain_ok, gain_ok_expected, ready));
        end
        rst_last = rst;
        ready_last = ready;
        code_last = code;
    end

    // END OF RUN
    task automatic finish_checks();
        check(CODES_CHECKED, codes == CONVERSIONS, $sformatf("%0d codes checked, %0d planned", codes, CONVERSIONS));
        check(GAIN_FRAMES_CHECKED, gain_frames == GAIN_FRAMES,
              $sformatf("%0d gain frames checked, %0d planned", gain_frames, GAIN_FRAMES));
        check(GAIN_CODES_CHECKED, (gain_codes > 0) == ACCEPTED,
              $sformatf("%0d gain-corrected codes checked where the channel expects %0s", gain_codes,
                        ACCEPTED ? "some" : "none"));
        $display("channel %0s: %0d codes, worst |u K1 - closed form| %.3g, worst quantization error %.4g of u, nearest comparator tie %.3g V, q_cal %0d",
                 NAME, codes, worst_closed_form, worst_quantization, nearest_tie, q_calibration);
        $display("channel %0s: gain %.2f, q_gain - q_cal %0d, K %0d, GAIN_OK %b, %0d gain-corrected codes, worst |u - CODE/4064| after correction %.4g",
                 NAME, GAIN, gain_difference, gain_expected, gain_ok_expected, gain_codes, worst_corrected);
    endtask

endmodule


module logic_bench;

    localparam real PERIOD = 7812.5;
    localparam real LIMIT = 60.0e6;     // ns; the longest channel needs about 40 ms
    localparam int CHANNELS = 10;

    logic ckl = 1'b0;
    always #(PERIOD / 2) ckl = !ckl;

    // CHANNELS
    logic [CHANNELS-1:0] done;

    logic_channel #(.NAME("late"), .RISE(200_000.0), .CONVERSIONS(36), .STRIDE(1))
        late (.ckl(ckl), .done(done[0]));
    logic_channel #(.NAME("early"), .RISE(3.3 * PERIOD), .CONVERSIONS(8), .STRIDE(7))
        early (.ckl(ckl), .done(done[1]));
    logic_channel #(.NAME("brownout"), .RISE(4.7 * PERIOD), .CONVERSIONS(7), .STRIDE(5), .BROWNOUT_AFTER(3),
                    .GAIN_FRAMES(2))
        brownout (.ckl(ckl), .done(done[2]));
    logic_channel #(.NAME("offset"), .RISE(2.6 * PERIOD), .CONVERSIONS(6), .STRIDE(11), .BROWNOUT_AFTER(2),
                    .OFFSET(3.1e-3), .GAIN_FRAMES(2))
        offset (.ckl(ckl), .done(done[3]));
    logic_channel #(.NAME("gain_low"), .RISE(3.9 * PERIOD), .CONVERSIONS(12), .STRIDE(3), .OFFSET(-2.3e-3),
                    .GAIN(0.96))
        gain_low (.ckl(ckl), .done(done[4]));
    // a brown-out after K is in use, so the next power-up's first code shows a K left over
    logic_channel #(.NAME("gain_high"), .RISE(1.6 * PERIOD), .CONVERSIONS(12), .STRIDE(5), .BROWNOUT_AFTER(5),
                    .OFFSET(1.7e-3), .GAIN(1.04), .GAIN_FRAMES(2))
        gain_high (.ckl(ckl), .done(done[5]));
    logic_channel #(.NAME("out_of_window"), .RISE(5.2 * PERIOD), .CONVERSIONS(6), .STRIDE(7), .OFFSET(0.8e-3),
                    .GAIN(0.90), .ACCEPTED(0))
        out_of_window (.ckl(ckl), .done(done[6]));
    logic_channel #(.NAME("stuck"), .RISE(2.2 * PERIOD), .CONVERSIONS(4), .STRIDE(13), .GAIN(1.04), .STUCK(0),
                    .ACCEPTED(0))
        stuck (.ckl(ckl), .done(done[7]));
    logic_channel #(.NAME("brownout_gain_frame"), .RISE(3.1 * PERIOD), .CONVERSIONS(6), .STRIDE(5),
                    .BROWNOUT_IN("gain_frame"), .OFFSET(-1.1e-3), .GAIN(0.96))
        brownout_gain_frame (.ckl(ckl), .done(done[8]));
    logic_channel #(.NAME("brownout_division"), .RISE(4.4 * PERIOD), .CONVERSIONS(6), .STRIDE(3),
                    .BROWNOUT_IN("division"), .OFFSET(2.2e-3), .GAIN(1.04), .GAIN_FRAMES(2))
        brownout_division (.ckl(ckl), .done(done[9]));

    // SUMMARY
    int failures;
    int instances;

    initial begin
        #1;
        while (!(&done) && $realtime < LIMIT)
            #(PERIOD);
        failures = 0;
        if (!(&done)) begin
            failures = failures + 1;
            $display("failed check timeout: the channels did not finish in %0.1f ms", LIMIT / 1.0e6);
        end
        late.finish_checks();
        early.finish_checks();
        brownout.finish_checks();
        offset.finish_checks();
        gain_low.finish_checks();
        gain_high.finish_checks();
        out_of_window.finish_checks();
        stuck.finish_checks();
        brownout_gain_frame.finish_checks();
        brownout_division.finish_checks();
        for (int i = 0; i < late.CHECKS; i++) begin
            instances = late.instances[i] + early.instances[i] + brownout.instances[i] + offset.instances[i]
                        + gain_low.instances[i] + gain_high.instances[i] + out_of_window.instances[i]
                        + stuck.instances[i] + brownout_gain_frame.instances[i] + brownout_division.instances[i];
            $display("check %0s: %0d instances", late.names[i], instances);
        end
        failures = failures + late.failures + early.failures + brownout.failures + offset.failures
                   + gain_low.failures + gain_high.failures + out_of_window.failures + stuck.failures
                   + brownout_gain_frame.failures + brownout_division.failures;
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
