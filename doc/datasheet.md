# Ardelt datasheet

Ardelt is a self-calibrating second-order incremental delta-sigma ADC for the housekeeping channel of a power-management chip, on IHP SG13G2 with the 1.2 V sg13_lv devices. It converts a differential input of ±0.4 V around 0.6 V into a signed 16-bit code 992 times a second. Each conversion resets both integrators, runs 128 cycles of a switched-capacitor loop with a 1-bit quantizer and counts the decisions with a cascade of two counters. At power-up the converter converts its own shorted input once and subtracts that code from every later code. After the first code it converts a known pattern of VREF through the same input capacitors once, and scales every later code by the ratio of that frame's code to its ideal value, which makes the converter ratiometric to VREF.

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
                 \--> BIAS_OK --------------------------------------------->|  gain divider     |--> GAIN_OK
                   RST (to sc1, sc2, latch), CAL, GCAL, GSEL (to sc1) <----+-------------------+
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
| GAIN_OK | out | high from READY of the first gain-corrected code until a brown-out; stays low if the gain frame was rejected |
| CODE_0 … CODE_15 | out | signed two's-complement code, CODE = q − q_cal before the gain frame and round((q − q_cal) K / 2^16) after it |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Gain calibration

In the gain frame the VINP and VINN switches stay open. In cycles 0, 2, …, 126 the left plates of Cs1 sample VREF on the VINP side and VSS on the VINN side (u = 1), and in the odd cycles they are only shorted together (u = 0). The sample of cycle k has weight 127 − k, so the ideal loop gives q_gain − q_cal = 4096 · 4064 / 8128 = 2048, and a loop whose input step is g times its DAC step gives about 2048 g. The logic works in integers, as the architecture plan, section 8, fixes them:

| step | integer arithmetic |
|---|---|
| difference | q_gain − q_cal |
| window | accepted if \|difference − 2048\| ≤ 128, otherwise K = 65536 and GAIN_OK stays low |
| gain word | K = floor((2048 · 2^16 + floor(difference / 2)) / difference), 61681 to 69905 |
| code | CODE = floor(((q − q_cal) · K + 2^15) / 2^16) |

| register | bits | reset | written |
|---|---|---|---|
| q_cal (offset) | 16, signed | 0 | at the end of the offset frame |
| divisor | 12 | 0 | q_gain − q_cal, at the end of an accepted gain frame |
| K (gain) | 17 | 65536 | one quotient bit a clock for 17 clocks after an accepted gain frame, by restoring division |
| GAIN_OK | 1 | 0 | with READY of each conversion, high once K is accepted |

The division is done 18 clocks after the gain frame ends, well before the next READY, and the multiplication is combinational, so READY keeps its place at the end of each frame. ardelt/conversion.py holds the same arithmetic in Python, and a test checks it against the RTL bit for bit over the whole window.

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.08 V to 1.32 V, rising from zero in 100 us or more |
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
| first conversion | 129 clocks | CODE = q − q_cal, READY high for one clock |
| gain frame | 129 clocks | GCAL high, VREF on the input capacitors in the even cycles (GSEL), q_gain stored, no READY; K divided out during the next frame |
| later conversions | 129 clocks each | CODE = round((q − q_cal) K / 2^16), READY high for one clock, GAIN_OK high from the first of them if K was accepted |

A falling BIAS_OK (brown-out) resets the logic, clears q_cal, K and GAIN_OK, and the next power-up runs both frames again. The first code comes before the gain frame, so it keeps its time and is offset-corrected only; GAIN_OK tells the host which codes are gain-corrected. Inputs beyond ±0.45 V overload the second integrator within a conversion; the next conversion's reset recovers it.

The first calibrated code came 2.18 to 2.21 ms after the start of the ramp in the CI run of fbc6ed3 (transistors, all six runs).

![power-up](power_up.png)

## Electrical characteristics

The three sources are:
- **transistors** in ngspice, with the first integrator as extracted from its layout (capacitance only) and the other blocks as schematics with estimated wire loads; the runs below simulated Magic's netlist with a transistor a gate finger, and the benches now merge each device's fingers into one instance;
- the **model**, rtl/ardelt_model.sv, a real-number model of the loop whose parameters the same bench measures on short block decks at the corner being judged;
- the **logic** in Icarus, and through the kit's OpenROAD flow.

Stability and start-up rows run at −40, 27 and 85 °C at each corner. The whole-converter rows run on two fixed-seed mismatch samples at each corner.

<!-- ELECTRICAL TABLE: written by doc/datasheet_table.py from a sign-off run; do not edit by hand -->
Figures from the CI run of fbc6ed3 (.ci/run on a clean clone with an empty HOME). Each cell is the worst over the runs at that corner, with its mismatch sample or temperature in brackets.

| row | what | limit | unit | tt | ss | ff | source |
|---|---|---|---|---|---|---|---|
| function_tt | calibrated conversions at 0, +0.4 and -0.4 V that raised READY and lie within 50 mV of the input | ≥ 3 |  | 3 (sample 1) | – | – | extracted integrator 1, other blocks schematic |
| function | calibrated conversions at 0, +0.4 and -0.4 V that raised READY and lie within 50 mV of the input | ≥ 3 |  | 3 (sample 1) | 3 (sample 1) | 3 (sample 1) | extracted integrator 1, other blocks schematic |
| residual_offset | magnitude of the calibrated code at 0 V input | ≤ 1 | mV | 0.2461 (sample 1) | 0.123 (sample 2) | 0.2461 (sample 1) | extracted integrator 1, other blocks schematic |
| raw_offset | uncalibrated offset, reported | reported (stretch) | mV | -1.107 to 2.953 | -2.707 to 1.476 | 0.2461 to 4.429 | extracted integrator 1, other blocks schematic |
| transfer_error | worst error of the calibrated codes at -0.4, 0 and +0.4 V, 1 % of the 1 V span | ≤ 10 | mV | 4.085 (sample 1) | 4.208 (sample 1) | 4.823 (sample 1) | extracted integrator 1, other blocks schematic |
| first_code_time | start of the supply ramp to READY of the first calibrated code | ≤ 2.5 | ms | 2.191 (sample 1) | 2.215 (sample 2) | 2.184 (sample 1) | extracted integrator 1, other blocks schematic |
| supply_power | VDD power averaged over one conversion, 1.2 V, 27 C | ≤ 12 | uW | 3.756 (sample 2) | – | – | extracted integrator 1, other blocks schematic |
| supply_power_stretch | VDD power averaged over one conversion, 1.2 V, 27 C | ≤ 8 (stretch) | uW | 3.756 (sample 2) | – | – | extracted integrator 1, other blocks schematic |
| model_agreement | worst difference between model and transistors on the three calibrated codes | ≤ 1.5 | mV | 0.2461 (sample 1) | 0.7382 (sample 1) | 0.4921 (sample 1) | model and extracted |
| ota1_phase_margin | first OTA in its integrator with the switched-capacitor load, worse phase | ≥ 60 | deg | 65.14 (temp=-40) | 74.74 (temp=85) | 65.03 (temp=85) | extracted integrator 1, other blocks schematic |
| cmfb1_phase_margin | common-mode loop of the first OTA | ≥ 45 | deg | 90.05 (temp=85) | 90.9 (temp=85) | 88.4 (temp=85) | extracted integrator 1, other blocks schematic |
| ota1_dc_gain | first OTA open-loop DC gain, reported | reported (stretch) | dB | 86.44 | 89.62 | 73.89 | extracted integrator 1, other blocks schematic |
| ota2_phase_margin | second OTA in its integrator, worse phase | ≥ 45 | deg | 62.42 (temp=-40) | 64.87 (temp=-40) | 57.66 (temp=85) | schematic |
| cmfb2_phase_margin | common-mode loop of the second OTA | ≥ 45 | deg | 87.91 (temp=85) | 88.87 (temp=85) | 86.25 (temp=85) | schematic |
| ota2_dc_gain | second OTA open-loop DC gain, reported | reported (stretch) | dB | 86.75 | 89.97 | 73.84 | schematic |
| bias_startup | start of a 100 us supply ramp from zero to BIAS_OK, with the bias current within 10 % of its final value | ≤ 200 | us | 50 (temp=85) | 60.51 (temp=-40) | 50 (temp=85) | schematic |
| input_noise | input-referred noise per conversion, estimated from schematic .noise and sampled kT/C | ≤ 120 | uV | 62 | 53.37 | 76.44 | extracted integrator 1, other blocks schematic |
| sndr_model | 0.4 V sine at bin 129 of 4096 conversions, model with this corner's parameters | ≥ 62 | dB | 68.84 | 69.3 | 68.12 | model |
| sndr_model_stretch | 0.4 V sine at bin 129 of 4096 conversions, model with this corner's parameters | ≥ 70 (stretch) | dB | 68.84 | 69.3 | 68.12 | model |
| logic_bench | failed checks of the self-checking bench around the model | ≤ 0 |  | 0 | – | – | RTL in Icarus |
| logic_reset | outputs that are unknown after reset | ≤ 0 |  | 0 | – | – | RTL in Icarus |
| flow_setup_slack | worst setup slack over the slow and fast corners | ≥ 0 | ns | 780.9 | – | – | routed logic |
| flow_hold_slack | worst hold slack over the slow and fast corners | ≥ 0 | ns | 0.1075 | – | – | routed logic |
| flow_drc | violations left after detailed routing and in the kit's DRC of the routed logic | ≤ 0 |  | 0 | – | – | routed logic |
<!-- END OF ELECTRICAL TABLE -->

## Curves

doc/plots.py draws these from the run folders of the CI run of fbc6ed3: the transfer error and the spectrum on the model with each corner's parameters (the spectrum at ff, the worst corner), the power-up on transistors (tt, sample 1), and the OTA1 loop gain on the extracted integrator. The loop-gain phase is the one the ota1 bench computes, and the margins in the legend wrap it into (-180°, 180°] as the bench does. The layout picture is rendered from the drawn cell by `make layout_picture`.

![transfer error](transfer_error.png)

![spectrum](spectrum.png)

![OTA1 loop gain](ota1_loop_gain.png)

![first integrator layout](integ1_layout.png)

## What the figures rest on

- The whole converter runs on transistors for 4.45 ms at each corner: the supply ramp, the calibration frame at +0.4 V with the input shorted by CAL, and conversions at 0, +0.4 and -0.4 V. Longer records (the spectrum and the transfer curve) use the model.
- The model takes its parameters from short decks of the blocks that its bench runs at the corner being judged: the one-cycle steps of each integrator with the clock generator's phases, each amplifier's DC gain in its integrator, the swing of each integrator driven past its rail, the comparator's flip point (with steps of 50 ps through each regeneration, and the middle of any band of disordered decisions), and the noise sizes of the noise bench. The adc bench runs the same characterisation on its own mismatch sample, as a second process beside its transistor run, and replays its three inputs on the model without noise, which gives the model agreement row; a failed replay leaves that row alone unmeasured.
- The noise figure is an estimate from .noise of the first integrator in its integrating phase, weighted by the conversion's response, plus the sampled kT/C. ngspice devices are silent in a transient, so the transistor runs carry no noise, and the model adds it from a seeded generator.
- The logic's timing is that of the kit's standard cells through the OpenROAD flow, at the slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners with a 5 % derate.
- The 70 dB stretch SNDR is out of reach for this loop with Cs1 at 250 fF: 128 cycles with this filter leave 71.1 dB without noise (a hand run of the model with its ideal coefficients), and the noise costs more than the remaining margin. Hand runs of the model with the ff parameters of the CI run of 11225b7 gave at best 69.9 dB with Cs1 doubled and the amplifier noise halved; the design failures note has the runs.

## Not covered

- Mismatch on the extracted first integrator outside the whole-converter runs (the block benches run without samples).
- Antenna rules of the drawn integrator, and the kit's density and antenna decks on the routed logic.
