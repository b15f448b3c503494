# Crossings of the block benches

We run each block's shortest bench once at 4 corners that CI does not run. CI judges every block bench at tt (1.2 V, 27 C), ss (1.08 V, -40 C, worst-case passives) and ff (1.32 V, 85 C, best-case passives). The crossings pair supply, temperature, transistors and passives the other way round. They run outside CI and gate nothing there.

| Corner | MOS | Resistors and capacitors | VDD (V) | Temperature (C) |
|---|---|---|---|---|
| slow_cold | ss | typical | 1.32 | -40 |
| fast_hot_low | ff | bcs | 1.08 | 85 |
| passives_slow_mos_fast | ff | wcs | 1.2 | 27 |
| passives_fast_mos_slow | ss | bcs | 1.2 | 27 |

- Benches simulate the extracted layout of ardelt_integ1 and the schematics of the other blocks, without mismatch samples, one run at a time.
- The rows bias_startup, cmfb1_phase_margin, cmfb2_phase_margin, ota1_phase_margin, ota2_phase_margin sweep temperature in CI (`at = {temp = ...}`). Here they run at the crossing's own temperature only.
- A figure is met when it lies within the row's limit, read from the configuration files. Rows without a limit are reported.

## Summary

| Verdict | Figures |
|---|---|
| met | 56 |
| reported | 8 |

## ardelt_bias

| Figure | Row | Limit | slow_cold | fast_hot_low | passives_slow_mos_fast | passives_fast_mos_slow |
|---|---|---|---|---|---|---|
| bias.start_us | bias_startup | at most 200 us | 50.97 met | 50 met | 50 met | 51.39 met |

## ardelt_clkgen

| Figure | Row | Limit | slow_cold | fast_hot_low | passives_slow_mos_fast | passives_fast_mos_slow |
|---|---|---|---|---|---|---|
| clkgen.nonoverlap_max_ns | clock_nonoverlap | at most 100 ns | 15.79 met | 13.01 met | 16.91 met | 14.85 met |
| clkgen.nonoverlap_min_ns | clock_nonoverlap_min | at least 5 ns | 15.56 met | 12.85 met | 16.75 met | 14.59 met |
| clkgen.phase_min_us | clock_phase_width | at least 3.7 us | 3.882 met | 3.886 met | 3.88 met | 3.883 met |
| clkgen.early_late_min_ns | clock_early_late | at least 2 ns | 8.39 met | 6.97 met | 8.81 met | 8 met |

## ardelt_comp

| Figure | Row | Limit | slow_cold | fast_hot_low | passives_slow_mos_fast | passives_fast_mos_slow |
|---|---|---|---|---|---|---|
| comp.decision_ns | comparator_decision | at most 1000 ns | 5.51 met | 6.14 met | 4.84 met | 7.03 met |
| comp.wrong_decisions | comparator_wrong_decisions | at most 0 | 0 met | 0 met | 0 met | 0 met |
| comp.reset_held | comparator_reset_hold | at least 1 | 1 met | 1 met | 1 met | 1 met |

## first integrator (sc1 + ota1)

| Figure | Row | Limit | slow_cold | fast_hot_low | passives_slow_mos_fast | passives_fast_mos_slow |
|---|---|---|---|---|---|---|
| ota1.pm_deg | ota1_phase_margin | at least 60 deg | 64.45 met | 64.75 met | 73.55 met | 68.06 met |
| ota1.cm_pm_deg | cmfb1_phase_margin | at least 45 deg | 93.83 met | 88.35 met | 92.72 met | 90.26 met |
| ota1.dc_gain_db | ota1_dc_gain | reported | 90.83 reported | 73.24 reported | 86.49 reported | 86.61 reported |
| calibration_short.short_error_mv | calibration_short | at most 0.5 mV | 0.1637 met | 0.1919 met | 0.3625 met | 0.335 met |
| calibration_short.input_gain_error_pct | calibration_input | at most 1 % | 0.4667 met | 0.01902 met | 0.3176 met | 0.1927 met |

## second integrator (sc2 + ota2)

| Figure | Row | Limit | slow_cold | fast_hot_low | passives_slow_mos_fast | passives_fast_mos_slow |
|---|---|---|---|---|---|---|
| ota2.pm_deg | ota2_phase_margin | at least 45 deg | 62.27 met | 57.46 met | 69.29 met | 61.22 met |
| ota2.cm_pm_deg | cmfb2_phase_margin | at least 45 deg | 91.28 met | 86.17 met | 90.45 met | 87.69 met |
| ota2.dc_gain_db | ota2_dc_gain | reported | 91.13 reported | 73.46 reported | 86.94 reported | 86.87 reported |

## Misses and stops

None.

## Commands

This note was written by

    python3 benches/crossings.py --out build/crossings

in 17.3 minutes on one core. The runs used commit 7d130fa, with no uncommitted change to the circuits, benches or configurations. Each run is

    signoff sim benches/crossings.toml BENCH --corner CORNER -j 1 --samples 0 --out OUT/CORNER/BENCH

with `--at temp=T` at the crossing's temperature T for the benches of the swept rows. signoff's output of each run is in OUT/CORNER/BENCH.log.

## Not run

- The CI corners tt, ss and ff, which CI runs.
- Mismatch samples.
- The swept rows at temperatures other than the crossing's own.
- The adc bench (function_tt, function, residual_offset, raw_offset, transfer_error, first_code_time, supply_power, supply_power_stretch, model_agreement, decimator_in_loop), which is not in the crossings' bench list.
- The model bench (sndr_model, sndr_model_stretch), which is not in the crossings' bench list.
- The logic bench (logic_bench, logic_reset), which is not in the crossings' bench list.
- The flow bench (flow_setup_slack, flow_hold_slack, flow_drc), which is not in the crossings' bench list.
- The noise bench (input_noise), which is not in the crossings' bench list.
- The comp_unresolved bench (comparator_unresolved_exclusive, comparator_unresolved_kept), which is not in the crossings' bench list.
