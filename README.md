# Ardelt

Ardelt is a self-calibrating second-order incremental delta-sigma ADC on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 °C) for the housekeeping channel of a power-management chip. It converts a differential input of ±0.4 V around 0.6 V into a signed 16-bit code about 992 times a second. Each conversion resets both integrators, runs 128 cycles of a switched-capacitor loop with a 1-bit quantizer and counts the bit stream with a cascade of two counters. At power-up the converter converts its own shorted input once and subtracts that code from every later code.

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
                 \--> BIAS_OK --------------------------------------------->|                   |
                                   RST, CAL (to sc1, sc2, latch) <---------+-------------------+
```

## Results

All figures below are from the schematic with estimated wire loads, none from an extracted layout or the model, which are not built yet.

- The whole-converter, clock generator and comparator rows come from the CI run of commit e9fdb9e (`.ci/run` in a clean clone with an empty HOME), on both mismatch samples at tt, ss and ff for the whole converter.
- The amplifier, bias and noise rows come from the CI run of commit a67c93a, each the worst over tt, ss and ff and, for the stability and start-up rows, over -40, 27 and 85 °C at each corner. These blocks have not changed since, and the CI run of e9fdb9e gave the same phase margins, start-up time and noise.

| figure | result | limit | where |
|---|---|---|---|
| calibrated conversions within 50 mV | 3 of 3 in all six runs | 3 | tt, ss and ff, samples 1 and 2 |
| residual offset | 0.12 mV | 1 mV | ss, sample 1 |
| raw offset | -3.44 to 1.23 mV | reported | ff sample 2 to ss sample 1 |
| transfer error at -0.4, 0, +0.4 V | 0.52 mV | 10 mV | ss, sample 1 |
| first calibrated code | 2.21 ms | 2.5 ms | ss, sample 2 |
| VDD power over a conversion | 3.67 uW at tt (5.93 uW at ff, 2.33 uW at ss) | 12 uW at tt | tt, sample 1 |
| decisions decoded by the bench against CODE | 0 mismatches | 0 | all six runs |
| OTA1 phase margin, worst of PH1, PH2 and reset | 64.5° | 60° | ff, 85 °C |
| OTA1 common-mode loop phase margin | 87.6° | 45° | ff, 85 °C |
| OTA1 DC gain | 73.3 to 90.9 dB | reported | ff 85 °C to ff -40 °C |
| OTA2 phase margin | 57.7° | 45° | ff, 85 °C |
| OTA2 common-mode loop phase margin | 86.2° | 45° | ff, 85 °C |
| OTA2 DC gain | 73.8 to 90.8 dB | reported | ff 85 °C to ff -40 °C |
| bias start from the 100 us ramp | 60.5 us | 200 us | ss, -40 °C |
| input-referred noise per conversion | 74.7 uV | 120 uV | ff (62.5 uV amplifier, 40.9 uV sampled kT/C) |
| clock non-overlap | 12.0 to 22.6 ns | 5 to 100 ns | ff to ss |
| clock phase width | 3.88 us | 3.7 us | ss |
| early-to-late spacing | 3.78 ns | 2 ns | ff |
| comparator decision at 1 mV | 7.55 ns | 1000 ns | ss |
| comparator at 10 uV, D and DB both high | 0 | 0 | ss, -40 °C |

The calibrated codes at 0, +0.4 and -0.4 V were 0, 3254, -3251 and 0, 3251, -3253 at tt, 1, 3251, -3247 and -1, 3248, -3250 at ss, and 0, 3255, -3254 and -1, 3252, -3254 at ff (samples 1 and 2).

Supply currents at tt: OTA1 1.46 uA, OTA2 0.73 uA, bias 0.47 uA and comparator 9 nA from the block benches of the CI run of a67c93a, and the clock generator with the switch loads 0.14 uA from the clkgen bench run by `signoff sim signoff/ardelt.toml clkgen --corner tt` on this clock generator.

## Ports

| port | direction | description |
|---|---|---|
| VINP, VINN | in | differential input, 0.6 V common mode, ±0.4 V usable, driven through 50 kΩ |
| VREF | in | 0.5 V reference, also the common mode of both integrators |
| CLK | in | 128 kHz clock |
| READY | out | high for one CKL clock when CODE is new |
| CODE_0 … CODE_15 | out | signed code, CODE = q − q_cal, one step is VREF/4064 (123 uV) |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Files

| path | contents |
|---|---|
| analog/ | one hand-written subcircuit a block: ardelt_sc1, ardelt_sc2, ardelt_ota1, ardelt_ota2, ardelt_comp, ardelt_clkgen, ardelt_bias, the first integrator ardelt_integ1 and the top ardelt |
| rtl/ | sequencer, decimator and the d_cosim wrapper in SystemVerilog |
| benches/ | ngspice decks, and the whole-converter and noise benches in Python |
| ardelt/ | measurements, the ideal loop and the noise weighting |
| tests/ | pytest tests, with their own inputs in tests/cases |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with numpy, scipy, matplotlib and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

| command | what it does |
|---|---|
| `make sim` | builds the logic and runs one whole conversion sequence at tt |
| `make check` | builds the logic, runs pytest, then `signoff run` on each configuration in signoff/ |

`.ci/run` installs the Python packages and calls `make check`. In the CI run of e9fdb9e the six whole-converter runs took 97 to 114 minutes each, all at once on eight cores, and the whole `.ci/run` took 115 minutes. Each run is allowed 178 minutes. `make sim` prints nothing until its run ends, which took 102 minutes at tt (`signoff sim signoff/ardelt.toml adc --corner tt --samples 2 -j 2` on an otherwise idle machine).
