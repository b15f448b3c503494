# Ardelt

Ardelt is a self-calibrating second-order incremental delta-sigma ADC on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 °C) for the housekeeping channel of a power-management chip. It converts a differential input of ±0.4 V around 0.6 V into a signed 16-bit code about 992 times a second. Each conversion resets both integrators, runs 128 cycles of a switched-capacitor loop with a 1-bit quantizer and counts the bit stream with a cascade of two counters. At power-up the converter converts its own shorted input once and subtracts that code from every later code. After the first code it converts a known pattern of VREF through the same input capacitors once, and scales every later code by the ratio of that frame's code to its ideal value, which makes the converter ratiometric to VREF.

```
                 VREF (0.5 V, also the common-mode reference)
                   |                       |
 VINP --+--[ sc1: Cs1 in, Cr1 DAC, Ci1 ]--[ sc2: Cs2, Cr2, Ci2 ]--[ comp ]----- D ------+
 VINN --+      |  XP/XN   FBP/FBN |            |             |     StrongARM           |
               +------[ ota1 ]----+            +---[ ota2 ]--+     + SR latch          |
                 integrator 1 (integ1)           integrator 2                          v
                                                                           +-------------------+
 CLK --[ clkgen ]--> PH1 PH1D PH2 PH2D (+ inverses), STROBE                |  logic (d_cosim)  |
                 \--> CKL ------------------------------------------------>|  sequencer        |--> CODE[15:0]
 VDD --[ bias: constant-gm, rppd, start-up ]--> IB1 IB2                    |  decimator        |--> READY
                 \--> BIAS_OK --------------------------------------------->|  gain divider     |--> GAIN_OK
                   RST (to sc1, sc2, latch), CAL, GCAL, GSEL (to sc1) <----+-------------------+
```

## Results

Every figure below comes from the CI run of commit fbc6ed3, and each but the comparator's decision at ss (8.30 ns) was the same in the CI run of 483a679 (`.ci/run` in a clean clone with an empty HOME). The first integrator is simulated as extracted from its layout (capacitance only), and every other block as its schematic, with the wire loads of the clock generator, the comparator and the second switch network estimated. The clock and comparator benches load the clock generator with the extracted first integrator, as the whole converter does. Rows marked model come from the real-number model with block parameters characterised at that corner. The whole converter ran on both mismatch samples at tt, ss and ff, and the stability and start-up rows at -40, 27 and 85 °C at each corner. The datasheet, [doc/datasheet.md](doc/datasheet.md), has every row at every corner.

These runs simulated Magic's extracted netlist, with each gate finger as a transistor of its own. The benches now simulate it with each device's fingers merged into one instance (`make extracted`, layout/merge_fingers.py), which takes the first integrator from 212 transistors to 109 and leaves every wiring capacitor in place. No CI run has yet given the results below on the merged netlist.

| figure | result | limit | where |
|---|---|---|---|
| calibrated conversions within 50 mV | 3 of 3 in all six runs | 3 | tt, ss and ff, samples 1 and 2 |
| residual offset | 0.25 mV | 1 mV | tt and ff, sample 1 |
| raw offset | -2.71 to 4.43 mV | reported | ss sample 1 to ff sample 2 |
| transfer error at -0.4, 0, +0.4 V | 4.82 mV | 10 mV | ff, sample 1 |
| first calibrated code | 2.21 ms | 2.5 ms | ss, sample 2 |
| VDD power over a conversion | 3.76 uW at tt (6.05 uW at ff, 2.39 uW at ss) | 12 uW at tt | tt, sample 2 |
| decisions decoded by the bench against CODE | 0 mismatches | 0 | all six runs |
| model against transistors on the three calibrated codes | 0.74 mV | 1.5 mV | ss, sample 1 |
| SNDR, 0.4 V sine at bin 129 of 4096 conversions, model | 68.12 dB | 62 dB (70 dB stretch, unmet) | ff |
| failed checks of the logic bench around the model | 0 | 0 | Icarus |
| unknown output bits after reset | 0 | 0 | Icarus |
| setup and hold slack of the routed logic, 5 % derate | 780.9 ns, 0.108 ns | 0 ns | slow and fast standard-cell corners |
| violations left in the routed logic | 0 | 0 | router, antenna check, the kit's KLayout DRC and the slew, capacitance and fanout checks |
| OTA1 phase margin, worst of PH1, PH2 and reset, extracted | 65.0° | 60° | ff, 85 °C, reset |
| OTA1 common-mode loop phase margin, extracted | 88.4° | 45° | ff, 85 °C |
| OTA1 DC gain, extracted | 73.9 to 89.6 dB | reported | ff (85 °C) to ss (-40 °C) |
| OTA2 phase margin | 57.7° | 45° | ff, 85 °C |
| OTA2 common-mode loop phase margin | 86.2° | 45° | ff, 85 °C |
| OTA2 DC gain | 73.8 to 90.0 dB | reported | ff (85 °C) to ss (-40 °C) |
| bias start from the 100 us ramp | 60.5 us | 200 us | ss, -40 °C |
| input-referred noise per conversion, extracted integrator | 76.4 uV | 120 uV | ff (64.6 uV from the integrator's devices, 40.9 uV sampled kT/C) |
| clock non-overlap | 11.7 to 24.0 ns | 5 to 100 ns | ff to ss |
| clock phase width | 3.87 us | 3.7 us | ss |
| early-to-late spacing | 6.1 ns | 2 ns | ff |
| comparator decision at 1 mV | 8.29 ns | 1000 ns | ss |
| comparator at 10 uV, D and DB both high | 0 | 0 | ss, -40 °C |
| shorted cycle less a zero-input cycle, input-referred, extracted | 0.142 mV | 0.5 mV | ff |
| one cycle at 0.4 V against a1 times the input, extracted | 0.32 % | 1 % | tt |

The calibrated codes at 0, +0.4 and -0.4 V were -2, 3218, -3221 and 0, 3218, -3221 at tt, 0, 3220, -3217 and 1, 3218, -3219 at ss, and -2, 3212, -3218 and 0, 3213, -3216 at ff (samples 1 and 2). The +0.4 V code sits 1 % below the 3251 of the ideal loop, where the schematic gave 3248 to 3255. The model's characterisation sees the same loss in one cycle of the extracted integrator, where the DAC step is 0.7 % above Cr1/Ci1 and the input step 0.2 % below Cs1/Ci1 with the capacitor areas of the schematic, so the loss is not in the areas; its cause has not been traced. The model replayed the same inputs as 0, 3214, -3214 (ff sample 1); 0, 3213, -3212 (ff sample 2); 0, 3222, -3223 (ss sample 1); 0, 3221, -3220 (ss sample 2); 0, 3220, -3220 (tt sample 1); 0, 3219, -3219 (tt sample 2).

Against the CI run of a27bb40, before the clock generator's delays became single RC stages and OTA1's nulling resistors went from 110 um to 104 um:
- the +0.4 V code at ff fell from 3218 and 3217 to 3212 and 3213 (samples 1 and 2), and the transfer error at ff rose from 4.21 mV to 4.82 mV, a margin of 5.18 mV left against 10 mV. The one-cycle input gain of the calibration-short bench, which uses pulse phases and so sees the OTA1 change but not the clock generator, moved by 0.01 % at ff (0.183 % to 0.193 %), so the loss follows the new phases; we have not traced it further. At tt the transfer error fell from 4.21 mV to 4.08 mV;
- the model agreement improved from 1.48 mV to 0.74 mV, and the worst OTA1 margin from 61.9° to 65.0°;
- the shortest early-to-late spacing grew from 3.79 ns to 6.1 ns and the non-overlap at ff shrank from 12.0 ns to 11.7 ns;
- the calibration-short figures moved within their limits; at the crossing of slow passives and fast transistors the shorted-cycle error rose from 0.25 mV to 0.36 mV against 0.5 mV (crossings note).

The calibration-short figures above come from the bench's 20 ns maximum step, which leaves them scattered by up to 0.2 mV; at 2 ns the same cell reads 0.41, 0.33 and 0.41 mV at tt, ss and ff (hand runs of scratch copies of the deck, design failures note under Block benches), still within 0.5 mV.

The crossings (slow-cold at 1.32 V, fast-hot at 1.08 V, and slow passives with fast transistors and the reverse) met every row they ran; the crossings note has each figure and its run.

Supply currents at tt in the same CI run: OTA1 1.46 uA (extracted), OTA2 0.73 uA, bias 0.47 uA, comparator 10 nA, and the clock generator with the second network's gates 0.37 uA, from the block benches. The same bench gave 0.17 uA at tt with the earlier delay stages (a hand run on 0900049); the slow RC ramps draw short-circuit current in the phase buffers that read them.

## First integrator layout

ardelt_integ1 (OTA1, the sc1 switches and their gates, and Cs1, Cr1 and Ci1 in one common-centroid array of 125 fF units with a ring of dummies) is drawn by layout/ardelt_integ1.py from the kit's PCells. Its routing is mirror-symmetric between the P and N halves. The other blocks are schematics.

![ardelt_integ1](doc/integ1_layout.png)

| figure | result | source |
|---|---|---|
| size | 241.4 x 259.4 um (62621 um2) | `make layout`, signoff in the CI run of fbc6ed3 |
| kit KLayout DRC, one thread | 0 errors | CI run of fbc6ed3 |
| LVS (Magic and Netgen through signoff) | match | CI run of fbc6ed3 |
| extracted wiring capacitance, all nets | 1420 fF | CI run of fbc6ed3 |
| LU.b, farthest N+ outside a well from a substrate tie | 10.83 um, margin 9.17 um against 20 um | `make layout` in the CI run of fbc6ed3 |
| Metal1 space beside a line wider than 0.3 um | 0.934 um, margin 0.714 um against 0.22 um | `make layout` in the CI run of fbc6ed3 |
| Metal5 space where width and run pass 10 um | 1.72 um, margin 1.12 um against 0.6 um | `make layout` in the CI run of fbc6ed3 |
| Metal2 to Metal4 and TopMetal2 wide lines | none drawn | `make layout` in the CI run of fbc6ed3 |

The rule-margin script follows the rules as the datasheet states them. The kit's own M1.e also asks for a parallel run above 1 um, its M1.f applies 0.6 um on Metal1 too, and its TM2.bR is a recommended rule.

## Ports

| port | direction | description |
|---|---|---|
| VINP, VINN | in | differential input, 0.6 V common mode, ±0.4 V usable, driven through 50 kΩ |
| VREF | in | 0.5 V reference, also the common mode of both integrators |
| CLK | in | 128 kHz clock |
| READY | out | high for one CKL clock when CODE is new |
| GAIN_OK | out | high from READY of the first gain-corrected code until a brown-out; low if the gain frame was rejected |
| CODE_0 … CODE_15 | out | signed code, CODE = q − q_cal before the gain frame and round((q − q_cal) K / 2^16) after it, one step is VREF/4064 (123 uV) |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Files

| path | contents |
|---|---|
| analog/ | one hand-written subcircuit a block: ardelt_sc1, ardelt_sc2, ardelt_ota1, ardelt_ota2, ardelt_comp, ardelt_clkgen, ardelt_bias, the first integrator ardelt_integ1 and the top ardelt |
| layout/ | the script that draws ardelt_integ1 from the kit's PCells, the rule-margin script and the script that renders the layout picture |
| rtl/ | sequencer, decimator with the gain divider and multiplier, the d_cosim wrapper and the real-number model of the modulator in SystemVerilog |
| benches/ | ngspice decks; the whole-converter, model, characterisation, noise, crossings, time-step and time-point benches in Python; the logic bench and reset test in SystemVerilog; the crossings and time-step configurations, which CI does not run |
| flow/ | the OpenROAD flow script of the logic, its design configuration and constraints |
| ardelt/ | measurements, the ideal loop, the gain calibration's integer arithmetic, the noise weighting, the model's parameter extraction and runner, the spectrum and the attribution of time points to events |
| tests/ | pytest tests, with their own inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | the sign-off configurations (ardelt of kind models, integ1 of kind analog), the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossings, the plots and the scripts that make the plots and the datasheet's electrical table |

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, KLayout with its Python module, Magic and Netgen (which `signoff` calls for extraction and LVS), OpenROAD and Yosys with the OpenROAD flow scripts in `$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib, pytest and klayout, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

| command | what it does |
|---|---|
| `make sim` | builds the logic and runs one whole conversion sequence at tt on both mismatch samples, printing the simulated time to standard error every minute; 59 to 60 minutes at tt in the CI run of fbc6ed3, beside five other runs |
| `make model` | characterises the blocks at tt and runs 4096 conversions of the model at bin 129 |
| `make logic` | runs the logic bench and the reset test in Icarus |
| `make flow` | takes the logic through the kit's OpenROAD flow and times it at the slow and fast corners |
| `make plots` | redraws the datasheet's plots from build/signoff/ardelt/spec, which a `signoff run` leaves |
| `make layout` | draws build/ardelt_integ1.gds and prints its rule margins |
| `make extracted` | extracts the drawn cell through `signoff extract` and writes build/ardelt_integ1_merged.spice, the netlist that the benches simulate, with each device's fingers merged |
| `make layout_picture` | renders doc/integ1_layout.png from the drawn cell |
| `make crossings` | runs each block's shortest bench at the four crossing corners and writes doc/crossings.md (14 to 16 minutes of one core in the runs on f27d353 and 7082179) |
| `make timestep` | the time-step study of the whole-converter deck, 20 clocks past the start of calibration at tt (53 minutes of one core, beside other runs) |
| `make points` | the accepted time points a clock of the whole-converter deck with the adc bench's solver, by block, by event and by window after the CLK edge, over 20 clocks past the start of calibration at tt (294 s of one core beside three other runs, on 7d130fa) |
| `make check` | builds the logic, the layout and its merged netlist, runs pytest, then `signoff run` on each configuration in signoff/ |

`.ci/run` installs the Python packages and the tools' checks and calls `make check`. In the CI run of fbc6ed3 the whole-converter runs, six at once on eight cores with each model replay beside its transistor run, took 57 to 64 minutes (ff 58 and 58, tt 59 and 60, ss 64 and 64), the spec check 3846 s (64 minutes), the faults 357 s, and the whole of `.ci/run` 71 minutes. The same circuit took 52 to 58 minutes a run and 66 minutes in all in the CI run of 483a679. In the CI run of a27bb40, with the earlier clock generator and each replay after its run, the runs took 75 to 82 minutes, the spec check 92 minutes and the whole CI 101 minutes. The runs still miss the plan's 40 minutes and the whole CI the specification's aim of 30 minutes; signoff/pending holds this as ci_time, and the design failures note records the time-point study and its three attempts under Whole-converter bench. The CI run of b321371, with the benches of a5e78f8 (69 minutes), did not finish within 120 minutes; the design failures note has the hand runs that followed and the merged netlist that cut a run by about a third.
