# Design failures

Each entry is a failure met while building the converter, with its cause and the fix that went in.

## Clock generator

- **The latch released during the reset clock.** The logic clock was first an inverted copy of CLK. It rose about 15 ns before PH1D and STROBE fell, so RST dropped while the comparator was still strobed and the first decision of a frame was not held at +1. CKL is now an inverted copy of PH2B, so RST and CAL change only after STROBE has fallen (17.7 ns later at ss).
- **Clock bench did not start.** The summing nodes of the sc1 and sc2 loads were left to capacitors and switches, which gave the operating point no DC path and every node NaN. The loads now have their summing nodes at VREF, as the OTAs hold them.

## Bias

- **IB1 was 285 nA instead of 200 nA.** Long-channel sg13_lv NMOS carry 20 to 40 % more current at 0.8 V drain than at 0.2 V, even at L = 16 um. NMOS cascodes now hold every mirror drain near the diode voltage.
- **IB2 came out at 0.4 of IB1 instead of 0.5.** A half-width device is weaker than half through the narrow-width effect. Every mirror finger is now 2 um wide and ratios are set by finger count.
- **BIAS_OK rose with the core stuck at zero current.** A ratio of two copies of the core current cannot tell zero from full current, so leakage decided the detector node. The NMOS side of the detector is now two stacked diodes, whose current goes roughly as the square root of the core's, and the start-up node also holds the detector low.
- **IB1 mismatch was 6.2 % (one sigma).** The NMOS core and output devices were too small. Their widths were doubled and the resistor shortened to keep 200 nA, giving 5.2 %.

## Amplifiers

- **The outputs latched at VDD.** A 0.5 um PMOS mirror branch carried 60 nA instead of 50 nA, and the loads out-pulled the pair. Every ratio is now set by counts of identical fingers.
- **Gain was 63 to 68 dB at ff, 85 °C.** The kit's NMOS output conductance is set by DIBL, so two plain stages fall short of 70 dB. The second stage now has an NMOS cascode with its gate on VCM.
- **The amplifier latched in reset.** In reset the input common mode equals the output common mode, so a high output common mode cut the pair off while fixed-bias loads held the first-stage outputs low. The load bias now comes from a replica of the input pair, so the loads follow the pair current.
- **The common-mode loop ran out of range under mismatch.** The output common mode reached 0.81 V because the CM tail could not cover the replica, diode and load mismatch. The CM tail is now 150 nA (75 nA in OTA2), the load ratio leaves the CM pair near balance and the diode area was doubled.
- **The reset latch came back under mismatch at ss, -40 °C and ff, 85 °C.** At ff the NMOS diode ran at 70 mV, about 2.3 kT/q, and small replica devices added ratio error. The NMOS units are now 0.5/16 um, and the replica has two pair fingers a side.
- **The first OTA2 set its output common mode at 0.60 V at ff, 85 °C.** It used OTA1's devices at half the current. OTA2 is now OTA1 halved at equal current densities, with replica fingers equal to the pair's.
- **Phase margin was 58° at ff, 85 °C in the reset state.** With 400 fF and 150 kohm the zero sat too high. The nulling resistor is now about 2.5/gm of the second stage (275 kohm) with 340 fF.
- **The loop-gain bench did not settle its DC point.** With 1 Tohm on CMS, gate leakage set the node, and with 1 Gohm from the summing nodes to VREF uneven switch leakage left 70 mV of differential offset. The bench now uses 1 Gohm from the outputs to CMS and 1 Gohm across Ci.

## Comparator

- **Systematic offset was about 60 uV at tt.** The set gate had two inputs and the reset gate three, so the StrongARM outputs saw unequal loads. Both gates now take RST.
- **Small-input sweeps flipped sign between 20 and 200 uV.** ngspice took 2 ns steps across a regeneration of about 50 ps. Offset sweeps now use 20 ps steps, and the benches use 1 mV inputs.
- **The model's comparator sweep stopped on decisions out of order.** At ss, 1.32 V, -40 °C the characterisation decided 0, 0, 0, 1, 1, 0, 1 from 0 to 3 mV, since its deck let ngspice take 0.1 to 0.35 ns steps through the regeneration. With 20 ps steps the same sweep rose cleanly. The deck now places a breakpoint every 50 ps for 5 ns after each STROBE edge, and the extraction takes the middle of any band of disordered decisions and returns its width.

## Whole-converter bench

- **The run stalled at its first nanosecond.** The bench's frame counter compared the logic outputs with half of VDD while both were near zero, so it toggled on numerical noise. It now compares with a fixed 0.5 V.
- **Runs stopped with a time step too small.** Most runs at ss, and some at tt and ff, stopped 30 to 100 ns after a clock edge, some within the first 0.1 ms and some after more than 1 ms, and no solver or option setting cured it. ngspice gave the node voltages at the stop as NaN. To name the device we compiled a copy of the kit's PSP103 with openvaf in a scratch folder outside the project, never used for sign-off, that printed the instance and its terminal voltages whenever one of them left ±4 V or a current was not finite. No device returned NaN at a physical bias. Within single time steps the Newton iterates left the rails by volts, at 95 time points in the first 100 us of the ss reproducer (sample 2, Gear, trtol 7), at most clock edges, and mostly came back. Where one did not, it grew past 1e4 V within the step, until the currents of the comparator's latch (xadc.xcomparator.xmlnn) or, in an earlier run, the junction current of the RST buffer's NMOS (xadc.xrstbuffer.xn1) overflowed. The kit's MOS model has no voltage limiting, and ngspice starts a retry of a device compiled through OSDI from the last iterate, not from the accepted point, so every smaller step failed as well. itl4 = 100 stopped at the same time point as itl4 = 10 (429.749 us at ss, sample 2), so the step diverges rather than converging slowly.
- **Where the iterates left the rails.** The first device out at each event was in the clock generator's delay stages at first, then in the comparator during regeneration and in the logic that gates D with PH2D in both switch networks. The delay stages were long-channel inverters (W 0.3 um, L 10 um and 4 um) into MIM capacitors, whose channel capacitance coupled each input edge onto the delay node, so the nodes overshot the rails (S1 sat 70 mV above VDD where the earlier ss reproducer stopped at 132.87 us) and fed edges of about 15 ns into minimum inverters. Plain L = 2 um stages overshot by up to 0.43 V at ff, and three of six whole runs with them still stopped, at 43 us, 234 us and 875 us.
- **Fix in the clock generator.** The delay stages are now starved inverters (minimum switching devices in series with long devices whose gates sit on the rails) into 4 x 4 um MIM loads, each driving the next directly, and the input buffer and the two gates carry 2 x 2 um MIM, so no clock node has edges of a few tens of picoseconds on about 1 fF. Every delay node stayed within 15 mV of the rails in a clkgen bench run at ff, 85 °C. A first form of this fix, with a minimum inverter after each starved stage, gave the 95 time points above at trtol 7, and four of six whole runs with it stopped (we ended the other two); the present form gave 60.
- **Fix in the time-step control.** The time step follows the local dynamics, so slower nodes alone do not help: a larger step follows them. With trtol 1, the XSPICE default, the count fell to 23 in the first 400 us, and with chgtol = 1e-16 C in place of 1e-14 C, which left the charge of femtofarad nodes out of the truncation error, to none, at 2.3 times the run time of trtol 1 alone. trtol 1 with the default chgtol still stopped at ss (sample 2, 429.7 us) and tt (sample 1, 929.7 us). Not cured, in counts for the first 400 us: 8 fF or 27 fF on the comparator's XP and XN (22 and 30), on XP, XN, YP and YN (24), on STROBE (23), on D and DB (32), 2 fF on every stack node (10), a breakpoint every 2 ns for 120 ns after each clock edge (19), reltol 1e-4 (1, at 1.8 times the run time) and chgtol 1e-15 C (3). The bench runs once with one setting, Gear at trtol 1 and chgtol 1e-16 C with a 40 ns maximum step, where it used to repeat a stopped run with other settings.
- **The clock and comparator benches did not start at ss.** Once the delays had several stages, the operating point at full supply failed gmin and source stepping at ss, and the comparator bench found none at all. The benches now ramp VDD from zero in 0.5 us, as the whole-converter bench does, and count strobes and overlaps from 0.6 us.

- **The logic did not load.** d_cosim reported that it could not open its input file when sim_args named the Icarus image without its extension. The model now names `ardelt_cosim.vvp`.
- **Runs took 97 to 114 minutes, against the plan's 25.** Device evaluation is about 90 % of a run, and some 630 accepted time points follow each clock edge within 50 ns, while fewer than 40 fall between edges. The nodes that set the step are spread over the clock generator, the comparator and the switch logic, so no single node holds the run back. `make timestep` runs the deck to 20 clocks past the start of calibration at tt with each setting and compares every decision, and x1 and x2 20 ns before each CKL edge, with a Gear run at reltol 1e-3, chgtol 1e-16 and tmax 40 ns (515 s of one core, beside other runs). Three attempts, from that run on the schematic:
  - tmax 200 ns and 1 us: 456 s and 450 s, x2 within 0.006 mV, since tmax sets only the points between edges. The bench keeps 1 us.
  - Looser settings from 120 us on, after Gear at reltol 1e-3 and chgtol 1e-16 through the supply ramp: Gear at chgtol 1e-15 (323 s) and at reltol 2e-3 with chgtol 1e-15 (308 s, x2 within 0.021 mV), trapezoidal at chgtol 1e-16 (411 s), at reltol 2e-3 (302 s) and at 3e-3 (239 s), none with a decision changed. Trapezoidal at reltol 5e-3 (190 s) changed four decisions and x2 by 200 mV.
  - Faster settings stopped on a non-finite Newton iterate in hand runs of the same deck at ss and ff: chgtol 1e-14 with trtol 2 at 90 us, trapezoidal with trtol 2 at 34 us (ss) and 98 us (tt), trapezoidal at reltol 3e-3 at 254 us (ff). A whole ss run with trapezoidal at reltol 2e-3 from 120 us stopped at 168 us on sample 2.
  The bench runs Gear at reltol 1e-3 and chgtol 1e-16 to 120 us and Gear at reltol 2e-3 and chgtol 1e-15 after it. That halves a whole run, to the times in the README, which stay above the plan's 25 minutes.
- **Runs took 75 to 82 minutes with six at once, against the plan's 40.** `make points` (benches/points.py with ardelt/points.py) runs the whole-converter deck with the adc bench's solver to 20 clocks past the start of calibration, saves every node, and gives each accepted step to the node that moved most in it against its swing over the run (10 mV floor), by block, by event and by time after the CLK edge. Before any change, at 699.2 points a clock at tt and 712.0 at ss, the clock generator's delay stages owned 258.5 and 280.3 points a clock, each of the five starved stages of a delay and the early-to-late stage a burst of its own, and the phase buffers another 87 to 91. The rest was spread thinly: the bench's clock source and 1 kohm reference about 60, each OTA 27 to 52, the sc1 gates about 48, the comparator's regeneration and latch about 80. Three attempts, all in the clock generator, timed by `make points` at tt with four runs at once on one machine, beside the crossings runs (points a clock, seconds of one core; before is 659622d, attempt 3 is 7d130fa, attempts 1 and 2 were scratch copies of the circuit):

  | attempt | clock generator | points a clock | run |
  |---|---|---|---|
  | before | five starved inverters a delay, 80 MOS | 699.2 | 393 s |
  | 1 | one starved inverter a delay into 9 x 9 um of MIM, 48 MOS | 635.6 | 327 s |
  | 2 | one rppd RC a delay, non-overlap and early-to-late alike, 32 MOS | 632.5 | 302 s |
  | 3 | attempt 2 with STROBE and CKL driven beside the PH1D and PH2 buffers from the same RC node, one input inverter, 30 MOS; OTA1's nulling resistors at 104 um | 602.5 | 294 s |

  The run time follows devices times points, since each PSP103 instance is evaluated at every Newton iteration of every point. Attempt 1 removed 32 of about 320 MOS and 9 % of the points, and cut the run by 17 %; attempt 2 removed 16 more MOS with the same points and cut 8 % more; attempt 3 took 5 % of the points. In all, the 20-clock run takes 25 % less time. The table below compares 659622d and 7d130fa at tt and ss, the four runs at once beside the crossings runs. A block that lost its steps passed some of them to others, so the owners show where the step was set, not what each event costs alone: the delay stages lost about 150 points a clock and the whole run about 100.

  | block | tt before | tt after | ss before | ss after |
  |---|---|---|---|---|
  | clock delay stages | 258.5 | 112.9 | 280.3 | 112.3 |
  | phase buffers | 86.8 | 92.8 | 90.8 | 110.9 |
  | bench sources | 63.0 | 71.2 | 52.5 | 62.2 |
  | first OTA | 51.2 | 60.5 | 52.0 | 59.4 |
  | first integrator gates and plates | 47.7 | 54.8 | 54.6 | 61.3 |
  | comparator latch | 44.1 | 39.6 | 41.9 | 37.5 |
  | comparator regeneration | 35.5 | 42.7 | 35.0 | 38.6 |
  | second OTA | 36.5 | 49.5 | 26.9 | 45.9 |
  | STROBE and CKL | 27.5 | 31.4 | 27.6 | 30.1 |
  | second integrator gates and plates | 24.0 | 26.9 | 27.7 | 31.4 |
  | clock input buffer | 17.0 | 11.1 | 17.0 | 11.0 |
  | bias, RST and CAL buffers, logic bridges | 7.5 | 9.1 | 5.5 | 6.2 |
  | total | 699.2 | 602.5 | 712.0 | 606.6 |
  | run, one core beside three others | 388 s | 291 s | 409 s | 294 s |

  By time after the CLK edge the points fell from 91, 17, 102, 135, 240, 45 and 70 (0-5, 5-10, 10-20, 20-30, 30-50, 50-100 ns and the rest) to 56, 7, 68, 133, 188, 67 and 85 at tt. In the CI runs of 483a679 and fbc6ed3 the whole-converter runs took 52 to 58 and 57 to 64 minutes with six at once, against 75 to 82 before. What is left is spread over every block, in bursts of 3 to 30 points an event; halving the points again would take fewer events in the comparator's latch, the switch gating of both networks and the OTAs' kicks together, and the plan's 40 minutes stays open in signoff/pending.
  The slow RC ramps into the phase buffers draw short-circuit current: the clock bench's supply rose from 172 nA to 367 nA at tt (299 nA at ss, 629 nA at ff), within the plan's 0.4 uA for clocks and switches at tt.
- **The gain frame did not fit CI.** The gain calibration of the architecture plan (section 8) adds a frame to the whole-converter run and 29 MOS to the first switch network (31 on the branch's tip, 9a5197a). Before it went in we timed the netlist of 297a1f1 with the bench's stop at 5.45 ms, at ss, three copies of both mismatch samples at once beside other work on one to three cores: the six runs took 73.0 to 74.1 minutes, within the 85 minutes the gain frame needs. We then built it on the branch gain-calibration, and its CI run (03ae7d3) did not keep to those figures:

  | figure | CI run of 03ae7d3 | limit |
  |---|---|---|
  | whole-converter runs, ff | 77.1, 77.7 min | 85 min |
  | whole-converter runs, tt | 79.3, 81.6 min | 85 min |
  | whole-converter runs, ss | 88.3, 87.5 min | 85 min |
  | spec rows, then faults | 5300 s, then 1217 s | |
  | .ci/run to the end of the ardelt configuration | 109 min | 105 min |

  Each simulated millisecond after the start-up cost about 20 % more than in the timed runs, and most of the faults' time was the gain-frame bench, which ran its three corners one after the other at 2 ns steps in its fault. The run also failed the calibration-short row (1.57 to 1.70 mV against 0.5 mV), a fault of that bench's reading point and solver settings that the branch mends (0.13 to 0.18 mV in hand runs of `signoff sim` on 9657c5f at tt, ss and ff). `make points` on 868b045 (tt, 20 clocks from the start of the offset frame, beside one other run) gave 621.1 points a clock against 602.5 on 7d130fa, and 375 s against 294 s. The first integrator's gates and plates took 94.5 points a clock against 54.8: NSAMPLE 15.1, the odd-cycle NOR's stack nodes ODDM 12.0 (11.0 of them between edges, where those nodes float), GAIN 11.0, GCAL 7.9 and ODD 6.1. Most of them coincide with the PH1D edges that the run pays for anyway, so the run time grew more than the points. The gain frame stays on the branch until the run time allows it. In that run the gain error after correction was 0.13 % at worst against 0.3 %, and the transfer error 0.71 mV against 2 mV.
- **The lean gain frame could not be shown to fit CI either.** We rebuilt the gain frame on the branch gain with the reference behind the existing sampling switches: 13 MOS in the first switch network and two kit buffers at the top level, the drawn integrator, the logic and a five-frame bench stopping at 5.30 ms. Paired hand runs of the whole-converter bench (`signoff sim`, ARDELT_STOP = 1.0 ms) at tt on the extracted integrator, on one core each, took 1358 s against 1253 s for this netlist, 8.4 % more; scaled from the timed base runs above, a five-frame run would take about 79 minutes at ss. Its CI run, started on a clean clone of 36779b7, advanced only 0.031 ms of simulated time a minute with six at once, about half the rate of the CI run of 03ae7d3, and was stopped after 28 minutes: this machine ran the unchanged netlist at 0.05 ms a minute beside three to five other runs. The branch's design failures note has the figures; the gain frame stays off main until a CI run shows the gate.
- **The CI run of b321371 did not finish within its 120 minutes.** Its tree differed from that of a5e78f8, whose CI run passed in 69 minutes, only in two notes, so the machine ran the same benches far slower. Hand runs here that day agree: `signoff sim` of the whole-converter bench on b321371 at tt took 170 s for 16 clocks with two runs at once, where the runs at tt of the CI run of fbc6ed3 averaged about 100 s with six at once. A profile of 10 s of one ss run of the branch gain (perf, merged netlist below) put 69 % of the time in the PSP103 model and its maths, and Magic writes each gate finger as a transistor of its own, so the first integrator's 198 extracted transistors are 95 devices.
- **Merging the fingers missed the model agreement row.** We merged the fingers of each device of the extracted netlist into one instance of ng fingers with the summed junction areas and perimeters, and let the benches simulate that netlist through signoff's `extracted` key (branch merged-fingers, 45358b5). Paired runs of `signoff sim` on b321371 to 1.0 ms at tt took 115 s against 170 s for 16 clocks after the supply ramp, 32 % less, and the calibration-short bench at 2 ns (tt) read 0.399 mV and 0.252 % against 0.412 mV and 0.237 %, in 262 s against 456 s. Its CI run here (45358b5, clean clone, empty HOME) took about 76 to 85 minutes a whole-converter run, 5071 s for the spec check and 5584 s to the end of the ardelt configuration, but model_agreement read 1.599 mV against 1.5 mV at ff sample 2: the transistors gave 0, 3218 and -3223 where the model gave 0, 3212 and -3210, and the other five runs read 0.37 to 1.11 mV. The nominal bench figures above agree with Magic's netlist; the mismatch samples do not, since each merged device takes one draw where each finger took its own, and every later draw moves with it. The row was met before, so the benches went back to Magic's netlist, until we found that the model's characterisation took other mismatch draws than the transistor run (Real-number model, below); with that mended they simulate the merged netlist again. A first CI run of the merge (959ea78) also ran the model replay at nice 10; the other benches then kept every core, each replay's first characterisation deck stopped at its 600 s limit, and model_agreement had no figure at all.
- **The CI run of 86ee482 did not finish within its 120 minutes either.** Its benches were again those of a5e78f8 on Magic's netlist; the run printed the ardelt configuration's spec rows and was cut off in its faults, by what `issues ci` shows of it. The merged netlist and the matched draws below brought the CI run of 3a8f4eb here to 82 minutes.
- **trtol 7 stopped three of six whole runs.** ngspice sets trtol to 1 in a deck with XSPICE devices, which the bench has stated since the time-step study above, and that study's stops came with the earlier clock generator. On the deck of 86ee482 at tt (nominal, to 0.36 ms, six runs at once on one core each) a run took 332 s at trtol 1 and 247 s at 4 on Magic's netlist, and 255, 216, 176 and 131 s at 1, 2, 4 and 7 on the merged netlist. Over 20 clocks from the start of the offset frame no decision changed, and x1 and x2 stayed within 0.6 mV and 1.7 mV of the run at trtol 1 on Magic's netlist. With trtol 7 from the end of the ramp, three of the six whole runs (`signoff sim` at tt, ss and ff on both samples, Magic's netlist) stopped with a time step too small: tt sample 2 at 207.1 us, ss sample 1 at 308.6 us and ss sample 2 at 164.1 us. These were hand runs of the adc bench's deck with `set xtrtol` changed, not runs of `make timestep`. The bench keeps trtol 1.
- **The five-frame run of the gain frame stopped at ff sample 2.** With the merged netlist and the characterisation's draws matched, we timed the gain frame of the branch gain again (a8b8669, with the gain-frame bench at a 2 ns maximum step): six runs of its five-frame deck at ss at once, each with its replay, took 87 to 102 s for 16 clocks once the replays had ended and 113 to 126 s while they ran, about 69 minutes for the 5.30 ms of a run. The gain-frame bench at tt read 0.467 % on the reference row, 0.042 mV on the odd-cycle offset and 0.037 % on the ratio (`signoff sim`, 2 ns). Its CI run here (80ec7d5, clean clone, empty HOME) advanced 105 to 141 s for 16 clocks at ss beside the other benches, about 80 minutes for a whole run against the 85 minutes the gain frame needs, and its ff sample 2 run stopped with a time step too small at 898.5 us, in the offset frame, 40 ns after a CLK edge. We stopped that CI run after 23 minutes. A rerun of the same deck alone, with every node saved from 897 us, passed that point (21 minutes of one core), so the stop is not traced. The gain frame stays off main.
- **The first time-point run at ss held only 18 clocks.** Calibration starts at 195 us at ss against 172 us at tt, and a stop at 345 us left fewer than 20 clocks after it. The points bench now stops at 360 us.
- **The first time-point run stopped reading its raw file.** ngspice's binary raw file lists the logic's output bridge current twice; the reader now keeps repeats as NAME#2, as the ASCII reader does.
- **Runs were cut off before their codes.** The first limit of 28 minutes a run ended two tt runs at 3.5 ms and 1.3 ms. The limit was then 58 minutes, within the bench's 60. The time-step control of the entries above made the runs take 97 to 114 minutes in the CI run of e9fdb9e, so the limit became 178 minutes, within the bench's 180. With the two solver stages the runs took 75 to 82 minutes in the CI run of f27d353, and the limit is now 118 minutes, within the bench's 120.

## First integrator layout

- **The small capacitors' top plates were left open.** The cmim PCell insets TopMetal1 by 0.565 um on a 3.65 um capacitor, and the tab stopped at 0.5 um. The tab now reaches 1.2 um into the plate.
- **The input pair had half its width.** The PCell's w is the total over all fingers, so w = 2.5 um with ng = 2 gave 1.25 um fingers. Each two-finger unit is now w = 10 um.
- **M1.d (minimum area) failed on 0.3 um strips.** The 0.29 um via pad was too short; it is now 0.45 um tall.
- **LU.a failed in long PMOS rows.** Some P+ lay more than 20 um from a tie inside the well. There are now ntaps between devices.
- **NBL.a failed next to tall wells.** The deck grows nBuLay inside wells taller than 3 um, and the nBuLay square of a 1 um ntap beside it left slivers. Drawing nBuLay over the whole well made Magic extract pnpMPA devices, so the taps in those rows are as tall as the fingers.
- **The first extracted phase margin was 32° at tt.** Alphabetical track order put XP/XN, OUTP/OUTN and FIRSTP/FIRSTN side by side on trunks about 150 um long. Each side now has its own trunks, the spine carries only shared nets, and signal tracks have empty tracks between them.
- **Couplings from an output back to an input spoiled the loop-gain reading.** OUTP to RPN was 12.9 fF in the spine; with an OTA gain of 22000 about 0.06 fF matters, and the bench's injection does not break such a loop. Input and gain-side tracks are now on opposite sides of the quiet tracks, and the summing-node switches sit at the spine end.
- **The ota1 bench printed margins of 414° to 441° on the extracted cell.** There the loop gain at 10 Hz sits at +60 to +90° instead of about -80°, and the phase normalised at 10 Hz kept a whole turn. The ota1 and ota2 benches now give every margin in (-180°, 180°].
- **OTA1 had 54.9° at ff, 85 °C in the reset state on the extracted cell**, against 67.3° with the wiring left out. The extracted summing nodes carry about 57 fF, the bottom plates 65 to 74 fF and FIRSTP/N 20 fF, where the schematic's estimates were 5 and 10 fF, and the wiring cost 12°. The Miller capacitors went from 340 fF to 408 fF and the nulling resistors from l = 88 um to 110 um, which gave 64.1° worst (ff, -40 °C, reset) in `signoff sim signoff/integ1.toml ota1 --corner ff`.
- **The shorted cycle differed from a zero-input cycle by 0.46 to 0.49 mV at the input on the extracted cell**, against 0.02 mV on the schematic and a limit of 0.5 mV (calibration_short bench at tt, ss and ff). Couplings from N nets onto P nets were unequal (RPN to XP 5.0 fF against RPP to XN 2.9 fF, FBN to XP 4.1 fF against FBP to XN 1.3 fF), so the left plates' common mode, 0.4 V when the short connects both to VINN and 0.6 V at zero input, left a differential step. A copy of the extracted netlist with every P/N coupling averaged with its mirror gave 0.05 mV, and averaging only the XP, RPP and FBP couplings gave 0.53 mV, so the error came from the whole set. The routing is now mirror-symmetric, which gave 0.058 mV (tt), 0.173 mV (ss) and 0.159 mV (ff) in the CI run of f27d353. On the way:
  - With the P half of a channel stacked above the N half, the N reset switch's XN and FBN strips ran side by side for 10 to 20 um against 2.5 um on the P side, and the error rose to 2.8 to 3.0 mV. The two nets of a pair now sit next to each other, the input pairs nearest the devices.
  - FB next to X added to Ci1 and took the input gain error to 1.02 to 1.15 %, against 1 %. Eight empty tracks now precede the FB pair.
  - With A and B units in the array's middle column, RPP sat in four array rows and RPN in two, with the RPP trunk under the bottom plates. The middle column now holds I and J units, every row holds both halves of each pair, and the right half of the array has its plate drops flipped.
  - Pair nets 0.5 um apart gave XP to XN 46 fF and cut the ff, 85 °C margin to 61.2°. Each input and gain pair now has two empty tracks inside it.
  - With every pair ordered P then N, the N track of one pair lay next to the P track of the next (FBP to RPN 4.3 fF against FBN to RPP 0.3 fF). Every other pair is now turned over.
  The symmetric cell is 247 x 259 um against 212 x 222 um, and the worst OTA1 margin moved from 64.1° (ff, -40 °C) to 61.9° (tt, -40 °C, reset) in the CI run of f27d353.
- **The calibrated gain fell by 1 % on the extracted cell.** The +0.4 V code read 3217 to 3219 in the CI run of f27d353, against 3248 to 3255 on the schematic and 3251 for the ideal loop, and the transfer error rose from 0.52 mV to 4.21 mV against 10 mV. The code at +0.4 V follows the ratio of the input step to the DAC step. The model's characterisation decks see the same loss in one cycle: on the extracted cell the DAC step is 0.7 % above Cr1/Ci1 and the input step 0.2 % below Cs1/Ci1 (model bench at tt in the CI run of 11225b7), while the extracted netlist's Cs1, Cr1 and Ci1 have the schematic's areas. So the loss is not in the capacitor areas. The likely cause is the coupling of the switched plates into the summing nodes; we have not traced it, and the layout is unchanged for it.
- **OTA1 had 61.9° at tt, -40 °C in reset on the symmetric extracted cell**, against 60° and the 63° we aimed for. At -40 °C the reset crossover sat close to the pole of the nulling resistor and the first-stage node, and a longer resistor made it worse (46.9° at l = 140 um in `signoff sim signoff/integ1.toml ota1 --corner tt`). A shorter one loses the zero's lead at 85 °C, where the second stage's gm is lowest (67.0° at 85 °C with l = 90 um). The nulling resistors are now l = 104 um (319 kohm at tt), which gave 65.0° worst (ff, 85 °C) and 64.5° at the slow-cold crossing in hand runs of the integ1 configuration, with the PH2 crossover 3.5 % lower at tt, 27 °C and settling to 0.1 % within 1.34 us at ss.
- **OTA1's unity-gain frequency in PH2 is under the plan's 1 MHz at 85 °C**: 0.92, 0.86 and 0.91 MHz at tt, ss and ff in the CI run of 483a679, 1 to 2 % lower than with the 110 um nulling resistors (0.94, 0.88 and 0.92 MHz in hand runs of the integ1 configuration), which were already under 1 MHz there. The budget stands for settling a 0.3 V step to 0.1 % in 3.5 us; hand runs of the extracted cell's PH2 step (scratch decks from the ota1 bench's runs on 7d130fa, not a bench of the project) settled in 1.07 to 1.34 us at ss and 0.73 to 1.20 us at tt. The bandwidth is open in signoff/pending.
- **The transfer error at ff rose from 4.21 mV to 4.82 mV** (CI runs of a27bb40 and 483a679), with the +0.4 V code from 3218 and 3217 to 3212 and 3213. The calibration-short bench, whose pulse phases carry the OTA1 change but not the clock generator's, moved its one-cycle input gain at ff by 0.01 % (0.183 % to 0.193 %), so the loss follows the RC clock generator's slower phase edges. We have not traced it further; the row keeps 5.18 mV of margin against 10 mV.
- **A fault's layout build failed beside another.** The kit's PCell library preprocesses its code into a file of fixed name in the temporary folder and deletes it after loading, so two `make layout` runs at once, as signoff's fault copies run them, removed each other's file (FileNotFoundError for via_stack_code_pre.py, in a CI run of the model's first commit, which was not kept in the history). `make layout` now gives KLayout a temporary folder of its own.

## Block benches

- **The calibration-short bench does not resolve its row at its 20 ns maximum step.** Changes of the extracted netlist that do nothing electrically move the figure by up to 0.2 mV there: on the branch gain's drawn cell at tt it read 0.60 mV, 0.40 mV with 5 fF added between VDD and VSS and 0.57 mV with 3 fF between VREF and VDD, and reltol = 1e-5 did not settle it. With a 2 ns maximum step it settles, at 6.5 to 10 minutes of one core a corner instead of 2.3, and the drawn cell of main then reads 0.41, 0.33 and 0.41 mV at tt, ss and ff against the 0.064, 0.026 and 0.142 mV of the bench as it is (hand runs of scratch copies of the deck). The row stays met, with about 0.1 mV of margin where CI's readings suggested 0.36. Averaging every P/N coupling onto XP/XN, RPP/RPN and FBP/FBN takes it to about 0.08 mV, so the summing-node asymmetries above set it. The bench still steps at 20 ns.
- **The clock bench gave no figures under signoff.** Its supply-current window ended after the last time point, which signoff refuses. The transient now runs to 33 us.
- **The unresolved-comparison bench gave no figures under signoff.** Its crossing measures find nothing when D does not move, which is the expected case, and signoff voids a run on a failed measure. The bench lists them in may_fail.

- **The ota1 bench's reset-state point needed source stepping or ngspice's transient fallback.** Some nodes of the first integrator are held only by open switches (LRP and LRN in PH1, LSP and LSN in PH2, the middle nodes of the local NAND gates), so leakage alone sets them, and Newton does not solve them reliably, least at ss, -40 °C. A .nodeset at VREF on the outputs, summing and feedback nodes and CMS, the same with the OTA's inner nodes, and the options rshunt, gmin, itl1, noopiter, gminsteps and srcsteps did not make it converge in every state. The bench now runs 5 us of transient from each state's point and prints op_drift_uv, the largest total movement of OUTP, OUTN, XP, XN and CMS, before it takes the loop gain.
- **The comparator benches' operating point needed ngspice's transient fallback once they held the extracted first integrator** (signoff's note on comp and comp_unresolved in the CI run of 483a679). The supply ramped from zero, but VREF, the input sources and OTA1's bias current stood at their full values at the first point, which left the integrator's open-switch nodes and its unpowered OTA with no solution that gmin or source stepping found. Every source of those decks now starts at zero and ramps with the supply, so the point is all zero; hand runs of the decks of 766824a at tt, ss and ff (comp) and ss (comp_unresolved) needed no stepping and gave the figures of the CI run of 483a679 within 0.01 ns.
- **The calibration-short bench's point needs the transient fallback at tt and ss** (signoff's note in the CI run of 483a679). It holds the same extracted integrator at full supply with the phases static, as the ota1 bench did. The bench lets 20 clocks settle the switched-capacitor common-mode loop before it measures, so its figures do not rest on that point; we left it as it is.
- **The first calibration-short bench read 0.47 mV on the schematic, where the settled bench reads 0.02 mV.** It started from the operating point and measured the first clocks, while the switched-capacitor common-mode loop still moved the OTA's input common mode by 0.15 V from one clock to the next. The bench now lets 20 clocks settle and measures x1 after PH2 has opened.

## Noise bench

- **Gate current noise dominated the estimate.** The bench's DC path across Ci turned the shot noise of the gate currents on the summing node into a flat low-frequency voltage below 200 Hz, 143 uV against 48 uV from the amplifier's channel noise. A reset conversion integrates such currents for one frame only, so the estimate keeps the channel, flicker and resistor noise of the amplifier and leaves the gate and junction currents out.
- **The amplifier's share could not be told apart on the drawn cell.** The extracted ardelt_integ1 is flat, so its devices carry no instance path that names the amplifier. The estimate now keeps the channel, flicker and resistor noise of every device of the integrator in its integrating phase, the switches closed in PH2 included, and reads Cs1 and Ci1 from the capacitors between their nets, which the schematic and the extracted netlist share.

## Real-number model

- **The model bench's first conversion took the calibration input.** Icarus takes CAL's first step at reset, from unknown to 0, for a falling edge, so the bench's frame count started at time zero. The bench now counts frames from the first fall of CAL after CAL has been high.
- **An exact 0.4 V input read 3250 in the model and 3247 in the Python ideal loop.** At exact fractions x2 can land on zero at a decision, and the two programs round it differently. The model bench's sweep and the known-answer tests use inputs off those fractions.
- **A comparator offset sweep failed without a preset.** An unresolved comparison keeps the previous D, so a decision near the offset can repeat the one before it. Each sweep now starts from a preset of -0.1 V and rises.
- **The characterised gain missed the whole converter's codes.** The model's a1_input/a1_reference has to reproduce the +0.4 V code to 0.37 % for the agreement limit of 1.5 mV, and the transistor codes of the CI run of f27d353 (3217 to 3219 at +0.4 V, -3220 to -3223 at -0.4 V) correspond to about 0.9905. In hand runs of the model bench and of scratch copies of its characterisation (`signoff sim` at one corner each), the ratio came out as follows:

  | integrator deck | tt | ss | ff |
  |---|---|---|---|
  | pulse-source phases, x1 read at the end of PH2 | 0.9888 | 0.9899 | 0.9873 |
  | the clock generator's phases, x1 read at the end of PH2 | 0.9897 | stopped | 0.9882 |
  | pulse sources with the clock generator's spacing and 2 ns edges | 0.9890 | not run | 0.9875 |
  | the same, with VREF through 1 kohm, or with the bias block | not run | not run | 0.9875, 0.9876 |
  | decision sequences of the ideal loop in place of a held D | 0.9892 | not run | 0.9868 |
  | the clock generator's phases, x1 read in the next PH1 after PH2 has opened | 0.9903 | 0.9908 | 0.9889 |

  The pulse-source decks also gave a different input step with D = 1 and D = 0 (0.3324 and 0.3314 at tt), which the clock generator's phases removed. The decision sequences left 0.22 mV rms of each step unexplained; a term in the previous decision, -0.24 mV a step, took it to 0.03 mV at tt, but in the loop it averages into the DAC step. With the clock generator, Gear at reltol 1e-4 stopped with a time step too small at tt, so the deck takes the whole-converter bench's settings through its ramp (reltol 1e-3, chgtol 1e-16); at ss it still stopped until the supply ramped from zero, as in the clock bench. The bench now uses the last row. With each corner's parameters at zero mismatch the model read 0, 3220 and -3220 at tt, 0, 3221 and -3221 at ss, and 0, 3212 and -3215 at ff, at most 0.86 mV from the transistor codes of f27d353 (ff, sample 1). The remaining 0.16 % at ff is not traced.
- **The model's characterisation took other mismatch draws than the whole converter.** ngspice draws each device's mismatch (w, l, delvto and factuo of every sg13_lv instance) in netlist order as it expands a deck. The whole-converter deck holds the clock driver, the clock generator and the bias before the first integrator; the first integrator's characterisation deck held the clock driver and the clock generator only, so its integrator took the bias's draws onward. At ff sample 2 on the merged netlist, `print` of the delvto of the integrator's first two devices gave -0.28 mV and -28.7 mV in the whole-converter deck and 0.21 mV and -19.8 mV in the characterisation deck. The replay so modelled another sample than the transistor run, and the model agreement row measured part of the mismatch spread. Fix: the first integrator's step deck and its amplifier's gain deck hold the blocks that come before it in the whole converter, unpowered where the deck has no use for them, so the integrator and its load take the same draws; with them the delvto values above came out equal, and tests/test_characterise_draws.py checks the order of the blocks in both decks. A replay of ff sample 2 on the merged netlist of fa65388 (a hand run of the adc bench's replay, 266 s of one core) then gave 0, 3218 and -3216 against the transistors' 0, 3218 and -3223 of the CI run of 45358b5, 0.86 mV where the replay there read 1.599 mV. In the CI run of 3a8f4eb here the row read 0.25 to 0.86 mV over the six runs, the worst at ff on both samples. The second integrator and the comparator still take other draws; their errors scale only the bounded residual of a conversion.
- **The model bench stopped on a cell it did not list.** Once the characterisation decks held the bias block for its draws, the model bench, whose cell list did not name ardelt_bias, found no such subcircuit in its netlist at any corner (CI run of fa65388 here), so sndr_model had no figure and the reference_unit_missing fault could catch nothing. The model bench now lists ardelt_bias, and the CI run of 3a8f4eb passed both.
- **The SNDR stretch of 70 dB was missed: 68.12 dB at ff**, 68.94 dB at tt and 69.37 dB at ss (model bench, CI run of 11225b7). The plan keeps Cs1 at 250 fF and shows by analysis that 128 cycles of this loop leave little above 70 dB. Three hand runs of the model with the ff parameters that the model bench printed in that run, at seeds 1, 2 and 3:
  - Cs1 doubled, so the sampled kT/C noise falls by √2: 68.50, 68.46 and 68.38 dB.
  - Cs1 doubled and the amplifier noise halved: 69.74, 69.88 and 69.83 dB.
  - No noise at all: 71.01 dB, against 71.09 dB for the ideal coefficients.
  Reaching 70 dB needs the noise power at about a third of today's, so Cs1, Ci1 and the amplifier currents about 3.6 times larger, which the plan does not take; it names extended counting as the way past 70 dB. The row stays printed and unmet, and signoff/pending lists it.

## Logic flow

- **The clock tree's root drove 16 buffers against the Liberty's fanout limit of 8, and the flow script did not count it.** With 100 um between clock buffers, the root buffer clkbuf_0_ckl drove 16 buffers. The flow's own report listed it (max fanout violation count 1 in the CI run of 11225b7), but the flow script counted only the router's DRC, the antenna check and the kit's KLayout DRC, and printed 0. The script now adds the slew, capacitance and fanout violations of the worse timing corner, and branch buffers every 20 um leave none (`make flow`, 0 violations, setup slack 780.87 ns and hold slack 0.1075 ns).
