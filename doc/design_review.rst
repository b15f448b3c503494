Design review
=============

The plan was reviewed before design work by reading the specification and the plan side by side and working concrete cases by hand. A second reading of the plan and the specification added two cases on the benches. No circuit was simulated in either review. Case 13 came later, from a transistor run. Every fix below is in the design, cases 5 and 13 have none, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The logic had no clock. CKL was not in the d_cosim input vector, so BIAS_OK was never synchronised and READY never rose.
     - high
     - The input vector is {ckl, bias_ok, d}, with CKL through its own adc_bridge.
     - adc bench, rows function_tt and function
   * - 2
     - An adc_bridge with two thresholds passes an unknown state, and a 0, X, 1 edge clocks every flip-flop twice, so each decision would be counted twice.
     - high
     - Every adc_bridge into the logic has one threshold at 0.5 V.
     - adc bench, row decimator_in_loop (each CODE equals the decisions decoded by the bench) and the conversion at 0 V; the logic reset test, row logic_reset, checks every output bit at every clock edge with D unknown through reset, without the bridges
   * - 3
     - A comparison still regenerating pulls both StrongARM outputs low, which would set D = DB = 1 in a NAND latch and short VREF to VSS through both DAC switches. The first decision of a frame, on reset integrators, is the likely case.
     - medium
     - The latch changes only when exactly one output is low, and RST holds it at D = 1.
     - comp_unresolved bench at ss, -40 °C, 10 uV input, rows comparator_unresolved_exclusive and comparator_unresolved_kept; comp bench, row comparator_reset_hold
   * - 4
     - OTA1 flicker noise is nearly constant over a frame and passes with the sum of the weights, not with the sum of their squares, so a white-noise estimate reads it ten times too low.
     - medium
     - The noise bench integrates the output density of the integrator's devices in the integrating phase over the conversion's own response and keeps the sum of squares for the sampled kT/C only.
     - noise bench, row input_noise; tests of the weighting (white noise gives the sum of squares, slow noise gives the sum)
   * - 5
     - 128 cycles with this loop filter leave 70.6 dB SNDR without any thermal noise, so the 70 dB stretch goal is out of reach.
     - medium
     - None in this design. The stretch row stays printed and unmet.
     - model bench, row sndr_model_stretch, printed and unmet
   * - 6
     - Two 3.8 us phases with two 200 ns gaps do not fit in the 7.81 us period.
     - medium
     - Phases are half the period less the gaps, at least 3.7 us, and the gap is at most 100 ns at ss.
     - clkgen bench at every corner, rows clock_phase_width, clock_nonoverlap, clock_nonoverlap_min and clock_early_late; OTA1 settling of a 0.33 V step took 1.57 us to 0.1 % at ss, -40 °C in a hand run outside the project's benches, which CI does not repeat
   * - 7
     - The whole-converter run had no time budget, and a transient without a maximum step takes a point every tstep.
     - medium
     - The bench sets tstep and tmax and two stages of solver settings chosen by a measured study, and the run time of each corner is recorded.
     - adc bench run times, recorded with each landing, and the time-step study (`make timestep`); the plan's 25 minutes a run is missed, as the runs took 75 to 82 minutes in the CI run of f27d353
   * - 8
     - q = 2r - 8384 is always even, so the lowest code bit never moved.
     - low
     - q = r - 4192, one step is VREF/4064.
     - decimator test with an all-ones frame (r = 8384, q = 4192)
   * - 9
     - The DAC sign was not stated, and the usual habit would give positive feedback.
     - low
     - D = 1 drives the VINP-side DAC plate to VREF in both integrators, and D = 1 when x2 > 0.
     - adc bench codes at +0.4 V and -0.4 V, row transfer_error
   * - 10
     - BIAS_OK can rise early in the supply ramp, which would start calibration before the supply has settled.
     - low
     - The sequencer waits 16 clocks after the synchronised BIAS_OK.
     - adc bench, row first_code_time
   * - 11
     - A bench that holds the input at 0 V during calibration passes with a calibration short that never closes, since the calibration frame then converts the applied 0 V.
     - high
     - The adc bench applies +0.4 V from the supply ramp to the end of the calibration frame and 0 V from the first conversion, so a short that leaks VINP moves every calibrated code.
     - adc bench, rows residual_offset and function; calibration_short bench on the drawn integrator, row calibration_short, and its fault, in which the VINP gate ignores CAL
   * - 12
     - The OTA decks covered only the PH1 and PH2 states, while the reset state closes the loop around the OTA with a feedback factor of 1 and the full load.
     - medium
     - The OTA decks include the reset state and the phase-margin figures take the worst of PH1, PH2 and reset. The reset switches close only in PH1 in this design, so the reset state is PH1 with Ci shorted.
     - ota1 and ota2 benches, rows ota1_phase_margin and ota2_phase_margin
   * - 13
     - A supply ramp slower than 100 us can start the calibration frame before the supply settles.
     - medium
     - None; the datasheet allows a 100 us ramp.
     - hand run on transistors, 1 ms ramp, tt, sample 1: residual_offset failed
