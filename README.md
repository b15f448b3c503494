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

RESULTS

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

`.ci/run` installs the Python packages and calls `make check`.
