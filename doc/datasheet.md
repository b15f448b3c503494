# Ardelt datasheet

Ardelt is a self-calibrating second-order incremental delta-sigma ADC for the housekeeping channel of a power-management chip, on IHP SG13G2 with the 1.2 V sg13_lv devices. It converts a differential input of ±0.4 V around 0.6 V into a signed 16-bit code 992 times a second. Each conversion resets both integrators, runs 128 cycles of a switched-capacitor loop with a 1-bit quantizer and counts the decisions with a cascade of two counters. At power-up the converter converts its own shorted input once and subtracts that code from every later code.

## Block diagram

```
                 VREF (0.5 V, also the common-mode reference)
                   |                       |
 VINP --+--[ sc1: Cs1 in, Cr1 DAC, Ci1 ]--[ sc2: Cs2, Cr2, Ci2 ]--[ comp ]----- D ------+
 VINN --+      |  XP/XN   FBP/FBN |            |             |     StrongARM           |
               +------[ ota1 ]----+            +---[ ota2 ]--+     + SR latch          |
                 integrator 1 (integ1)           integrator 2                          v
                                                                           +-------------------+
 CLK --[ clkgen ]--> PH1 PH1D PH2 PH2D (+ inverses), STROBE                |  logic            |
                 \--> CKL ------------------------------------------------>|  sequencer        |--> CODE[15:0]
 VDD --[ bias: constant-gm, rppd, start-up ]--> IB1 IB2                    |  decimator        |--> READY
                 \--> BIAS_OK --------------------------------------------->|                   |
                                   RST, CAL (to sc1, sc2, latch) <---------+-------------------+
```

The loop is

    x1[n+1] = x1[n] + a1 (u[n] − v[n])
    x2[n+1] = x2[n] + a2 (x1[n] − b2 v[n])          a1 = 1/3, a2 = 0.3, b2 = 2/3
    v[n]    = sign(x2[n]),  u = (VINP − VINN)/VREF

and the code is q = c2 + 2 c1 − 4192, where counter 1 counts the ones and counter 2 adds counter 1 each cycle before it updates. One code step is VREF/4064, 123 uV.

## Pins

| pin | direction | description |
|---|---|---|
| VINP, VINN | in | differential input, 0.6 V common mode, ±0.4 V full accuracy, driven through up to 50 kΩ |
| VREF | in | 0.5 V reference, also the common mode of both integrators; the benches drive it through 1 kΩ |
| CLK | in | 128 kHz clock |
| READY | out | high for one CKL clock when CODE is new |
| CODE_0 … CODE_15 | out | signed two's-complement code, CODE = q − q_cal |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.08 V to 1.32 V, rising from zero in 100 us |
| temperature | −40 °C to 85 °C |
| process corners judged | tt (1.2 V, 27 °C); ss with worst-case resistors and capacitors (1.08 V, −40 °C); ff with best-case passives (1.32 V, 85 °C) |
| reference VREF | 0.5 V |
| input common mode | 0.6 V |
| clock | 128 kHz (7.8125 us), 129 clocks a conversion |
| conversion rate | 992 conversions a second |

## From power-up to the first code

| step | duration | what happens |
|---|---|---|
| supply ramp | 100 us | the logic is held in reset while BIAS_OK is low |
| bias start | until BIAS_OK, at most 200 us from the start of the ramp | start-up current injected, then switched off |
| settle | 2 clocks of synchroniser and 16 clocks of wait | the supply ramp ends, the amplifiers and their common-mode loops settle |
| calibration frame | 129 clocks (1.008 ms) | CAL high, the shorted input's code q_cal stored, no READY |
| conversion frames | 129 clocks each | CODE = q − q_cal, READY high for one clock |

A slower ramp can start the calibration frame before the supply has settled; with a 1 ms ramp the residual offset fails its limit (a hand run of the whole converter on transistors, first integrator extracted and the other blocks as schematics, at tt, 1.2 V, 27 °C, mismatch sample 1).

A falling BIAS_OK (brown-out) resets the logic, and the next power-up calibrates again. The residual offset holds at the supply and temperature of the power-up calibration; a later change of either is not corrected until the next power-up. Inputs beyond ±0.45 V overload the second integrator within a conversion; the next conversion's reset recovers it.

The first calibrated code came 2.18 to 2.21 ms after the start of the ramp in the CI run of 3a8f4eb here (transistors, all six runs).

![power-up](power_up.png)

## Electrical characteristics

The three sources are:
- **transistors** in ngspice, with the first integrator as extracted from its layout (capacitance only, each device's fingers merged into one instance) and the other blocks as schematics with estimated wire loads;
- the **model**, rtl/ardelt_model.sv, a real-number model of the loop whose parameters the same bench measures on short block decks at the corner being judged;
- the **logic** in Icarus, and through the kit's OpenROAD flow.

Stability and start-up rows run at −40, 27 and 85 °C at each corner. The whole-converter rows run on two fixed-seed mismatch samples at each corner.

<!-- ELECTRICAL TABLE: written by doc/datasheet_table.py from a sign-off run; do not edit by hand -->
Figures from the CI run of 3a8f4eb here (.ci/run on a clean clone with an empty HOME). Each cell is the worst over the runs at that corner, with its mismatch sample or temperature in brackets.

| row | what | limit | unit | tt | ss | ff | source |
|---|---|---|---|---|---|---|---|
| function_tt | calibrated conversions at 0, +0.4 and -0.4 V that raised READY and lie within 50 mV of the input | ≥ 3 |  | 3 (sample 1) | – | – | extracted integrator 1, other blocks schematic |
| function | calibrated conversions at 0, +0.4 and -0.4 V that raised READY and lie within 50 mV of the input | ≥ 3 |  | 3 (sample 1) | 3 (sample 1) | 3 (sample 1) | extracted integrator 1, other blocks schematic |
| residual_offset | magnitude of the calibrated code at 0 V input | ≤ 1 | mV | 0.2461 (sample 1) | 0.123 (sample 1) | 0.3691 (sample 1) | extracted integrator 1, other blocks schematic |
| raw_offset | uncalibrated offset, reported | reported (stretch) | mV | 1.599 to 1.845 | 0 to 0.3691 | 3.199 | extracted integrator 1, other blocks schematic |
| transfer_error | worst error of the calibrated codes at -0.4, 0 and +0.4 V, 1 % of the 1 V span | ≤ 10 | mV | 4.208 (sample 1) | 4.085 (sample 1) | 4.823 (sample 1) | extracted integrator 1, other blocks schematic |
| first_code_time | start of the supply ramp to READY of the first calibrated code | ≤ 2.5 | ms | 2.191 (sample 1) | 2.215 (sample 2) | 2.184 (sample 1) | extracted integrator 1, other blocks schematic |
| supply_power | VDD power averaged over one conversion, 1.2 V, 27 C | ≤ 12 | uW | 3.766 (sample 2) | – | – | extracted integrator 1, other blocks schematic |
| supply_power_stretch | VDD power averaged over one conversion, 1.2 V, 27 C | ≤ 8 (stretch) | uW | 3.766 (sample 2) | – | – | extracted integrator 1, other blocks schematic |
| model_agreement | worst difference between model and transistors on the three calibrated codes | ≤ 1.5 | mV | 0.3691 (sample 2) | 0.4921 (sample 2) | 0.8612 (sample 1) | model and extracted |
| ota1_phase_margin | first OTA in its integrator with the switched-capacitor load, worse phase | ≥ 60 | deg | 65.87 (temp=-40) | 75.71 (temp=85) | 65.88 (temp=85) | extracted integrator 1, other blocks schematic |
| cmfb1_phase_margin | common-mode loop of the first OTA | ≥ 45 | deg | 90.01 (temp=85) | 90.88 (temp=85) | 88.36 (temp=85) | extracted integrator 1, other blocks schematic |
| ota1_dc_gain | first OTA open-loop DC gain, reported | reported (stretch) | dB | 86.44 | 89.62 | 73.89 | extracted integrator 1, other blocks schematic |
| ota2_phase_margin | second OTA in its integrator, worse phase | ≥ 45 | deg | 62.42 (temp=-40) | 64.87 (temp=-40) | 57.66 (temp=85) | schematic |
| cmfb2_phase_margin | common-mode loop of the second OTA | ≥ 45 | deg | 87.91 (temp=85) | 88.87 (temp=85) | 86.25 (temp=85) | schematic |
| ota2_dc_gain | second OTA open-loop DC gain, reported | reported (stretch) | dB | 86.75 | 89.97 | 73.84 | schematic |
| bias_startup | start of a 100 us supply ramp from zero to BIAS_OK, with the bias current within 10 % of its final value | ≤ 200 | us | 50 (temp=85) | 60.51 (temp=-40) | 50 (temp=85) | schematic |
| input_noise | input-referred noise per conversion, estimated from schematic .noise and sampled kT/C | ≤ 120 | uV | 61.84 | 53.25 | 76.25 | extracted integrator 1, other blocks schematic |
| sndr_model | 0.4 V sine at bin 129 of 4096 conversions, model with this corner's parameters | ≥ 62 | dB | 68.92 | 69.29 | 68.08 | model |
| sndr_model_stretch | 0.4 V sine at bin 129 of 4096 conversions, model with this corner's parameters | ≥ 70 (stretch) | dB | 68.92 | 69.29 | 68.08 | model |
| logic_bench | failed checks of the self-checking bench around the model | ≤ 0 |  | 0 | – | – | RTL in Icarus |
| logic_reset | outputs that are unknown after reset | ≤ 0 |  | 0 | – | – | RTL in Icarus |
| flow_setup_slack | worst setup slack over the slow and fast corners | ≥ 0 | ns | 780.9 | – | – | routed logic |
| flow_hold_slack | worst hold slack over the slow and fast corners | ≥ 0 | ns | 0.1075 | – | – | routed logic |
| flow_drc | violations left after detailed routing and in the kit's DRC of the routed logic | ≤ 0 |  | 0 | – | – | routed logic |
<!-- END OF ELECTRICAL TABLE -->

## Curves

doc/plots.py draws these from the run folders of the CI run of 3a8f4eb here: the transfer error and the spectrum on the model with each corner's parameters (the spectrum at ff, the worst corner), the power-up on transistors (tt, sample 1), and the OTA1 loop gain on the extracted integrator. The loop-gain phase is the one the ota1 bench computes, and the margins in the legend wrap it into (-180°, 180°] as the bench does. The layout picture is rendered from the drawn cell by `make layout_picture`.

![transfer error](transfer_error.png)

![spectrum](spectrum.png)

![OTA1 loop gain](ota1_loop_gain.png)

![first integrator layout](integ1_layout.png)

## What the figures rest on

- The whole converter runs on transistors for 4.45 ms at each corner: the supply ramp, the calibration frame at +0.4 V with the input shorted by CAL, and conversions at 0, +0.4 and -0.4 V. Longer records (the spectrum and the transfer curve) use the model.
- The model takes its parameters from short decks of the blocks that its bench runs at the corner being judged: the one-cycle steps of each integrator with the clock generator's phases, each amplifier's DC gain in its integrator, the swing of each integrator driven past its rail, the comparator's flip point (with steps of 50 ps through each regeneration, and the middle of any band of disordered decisions), and the noise sizes of the noise bench. The adc bench runs the same characterisation on its own mismatch sample, as a second process beside its transistor run, with the blocks that come before the first integrator in the whole converter placed before it too, so that the first integrator and its load take the same mismatch draws as in the transistor run (ngspice draws them in netlist order), and replays its three inputs on the model without noise, which gives the model agreement row; a failed replay leaves that row alone unmeasured.
- The noise figure is an estimate from .noise of the first integrator in its integrating phase, weighted by the conversion's response, plus the sampled kT/C. ngspice devices are silent in a transient, so the transistor runs carry no noise, and the model adds it from a seeded generator.
- The logic's timing is that of the kit's standard cells through the OpenROAD flow, at the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners with a 5 % derate.
- The 70 dB stretch SNDR is out of reach for this loop with Cs1 at 250 fF: 128 cycles with this filter leave 71.1 dB without noise (a hand run of the model with its ideal coefficients), and the noise costs more than the remaining margin. Hand runs of the model with the ff parameters of the CI run of 11225b7 gave at best 69.9 dB with Cs1 doubled and the amplifier noise halved; the design failures note has the runs.

## Not covered

- Mismatch on the extracted first integrator outside the whole-converter runs (the block benches run without samples).
- Antenna rules of the drawn integrator, and the kit's density and antenna decks on the routed logic.
