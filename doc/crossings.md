# Corner crossings

The CI corners of rumtrimref put the transistors, the passives and the supply at one extreme together: tt (3.3 V, 27 C), slow_cold (ss, 2.2 V, -40 C, res, cap and hbt at wcs) and fast_hot (ff, 3.6 V, 125 C, bcs). The specification's ranges (VDD 2.2 to 3.6 V, -40 to 125 C) also allow the crossings between them. Each block's shortest testbench was run once at these crossings, outside CI, and every figure is judged against the limit that the project holds for it at the CI corners. The runs gate nothing, and the design was not changed for them.

## Corners

| Corner | MOS | Temperature | res, cap, hbt | dvdd | VDD |
|---|---|---|---|---|---|
| slow_cold | ss | -40 C | wcs | 1.08 V | 3.6 V (2.2 V is the CI corner) |
| fast_hot | ff | 125 C | bcs | 1.32 V | 2.2 V (3.6 V is the CI corner) |
| ss_cold_bcs | ss | -40 C | bcs | 1.08 V | 2.2 V and 3.6 V |
| ff_hot_wcs | ff | 125 C | wcs | 1.32 V | 2.2 V and 3.6 V |
| slow_hot | ss | 125 C | wcs | 1.08 V | 2.2 V and 3.6 V |
| fast_cold | ff | -40 C | bcs | 1.32 V | 2.2 V and 3.6 V |

In slow_hot and fast_cold the passives follow the MOS corner, as in the CI corners. dvdd follows the MOS corner everywhere.

## Running the crossings

The corners and benches are in `doc/crossings/crossings.toml`, a configuration of kind models. It is kept out of `signoff/` because CI runs every configuration there. Its `[library]`, `[[cell]]` and `[spice]` entries are those of the CI configuration, so every cell is simulated from its schematic except the drawn ones. At commit 01798eb only ptat_stage was drawn and came from its Magic extraction; the configuration now also lists ptat_trim_stage with its merged extraction, which the rerun at the end of this page used. The benches point at the project's own decks and scripts. The configuration has no `[[spec]]` rows and does not include the locked limits, and `signoff sim` did not ask for them.

Every figure below comes from commit 01798eb, built with `make all`. To repeat a run, you build the same way and give its command from the project root:

| Run | Command |
|---|---|
| C1 | `signoff sim -j 3 --out build/crossings/stage doc/crossings/crossings.toml stage --at vdd=2.2,3.6` |
| C2 | `signoff sim -j 3 --out build/crossings/isq_bias doc/crossings/crossings.toml isq_bias --at vdd=2.2,3.6` |
| C3 | `signoff sim -j 3 --out build/crossings/vztc doc/crossings/crossings.toml vztc --at vdd=2.2,3.6` |
| C4 | `signoff sim -j 3 --out build/crossings/trim_stage doc/crossings/crossings.toml trim_stage --at vdd=2.2,3.6` |
| C5 | `signoff sim -j 3 --out build/crossings/comparator_dvdd_absent doc/crossings/crossings.toml comparator_dvdd_absent --at vdd=2.2,3.6` |
| C6 | `signoff sim -j 3 --out build/crossings/comparator doc/crossings/crossings.toml comparator --at vdd=2.2,3.6` |
| C7 | `signoff sim -j 3 --out build/crossings/stability doc/crossings/crossings.toml stability --corner slow_cold,fast_hot,ss_cold_bcs,ff_hot_wcs --at vdd=2.2,3.6` |
| C8 | `signoff sim -j 3 --out build/crossings/startup doc/crossings/crossings.toml startup --corner slow_cold,fast_hot,ss_cold_bcs,ff_hot_wcs --at vdd=2.2,3.6` |
| C9 | `signoff sim -j 3 --out build/crossings/line doc/crossings/crossings.toml line --corner slow_cold,fast_hot,ss_cold_bcs,ff_hot_wcs,slow_hot,fast_cold` |
| C10 | `signoff sim -j 3 --out build/crossings/startup_extra doc/crossings/crossings.toml startup --corner slow_hot,fast_cold --at vdd=2.2,3.6` |
| C11 | `signoff sim -j 3 --out build/crossings/stability_extra doc/crossings/crossings.toml stability --corner slow_hot,fast_cold --at vdd=2.2,3.6` |
| C12 | `signoff sim -j 3 --out build/crossings/isq_bias_slowramp doc/crossings/crossings.toml isq_bias_slowramp --at vdd=2.2,3.6` |

C1 to C6 and C12 run all six corners.

To check that this configuration simulates what CI does, the CI configuration was run as well (`signoff sim -j 1 --out build/crossings/ci_check signoff/rumtrimref.toml startup --corner slow_cold`). It gives the same startup figures at slow_cold, at 2.2 V and at 3.6 V, to every printed digit. Note that the startup rows are already run at both supplies in CI, so the startup figures at slow_cold and 3.6 V and at fast_hot and 2.2 V are not new. `-j 3` keeps three ngspice runs going at once, each on one thread.

Note that three benches ignore part of the corner. vztc sweeps the temperature from -40 to 125 C and trim_stage steps it to 27 and 125 C, so their slow_hot and fast_cold figures equal those of slow_cold and fast_hot. line sweeps VDD from 3.6 to 2.2 V itself, so it runs once per corner.

## Limits

| Bench | Deck | Figure | Limit | Row |
|---|---|---|---|---|
| stage | benches/blocks/ptat_stage.sp | margin_m11_vin200_mv, margin_m12_mv, margin_diode_mv | >= 100 mV each | stage_margin_m11, stage_margin_m12, stage_margin_diode |
| trim_stage | benches/blocks/trim_stage.sp | trim_monotonic | >= 1 | trim_monotonic |
| | | trim_step_ratio, trim_step_ratio_125 | <= 1.3 | trim_step_ratio_27c, trim_step_ratio_125c |
| | | half_step_ratio | 0.4 to 0.6 | half_step |
| | | dvdd_off_in_range | >= 1 | dvdd_absent |
| comparator | benches/blocks/cmp_decide.sp | cmp_errors | 0 | comparator_decisions |
| | | idd_off_na | <= 10 nA | comparator_off_current |
| comparator_dvdd_absent | benches/blocks/cmp_dvdd_absent.sp | dvdd_absent_inp_mv | <= 0.1 mV | comparator_dvdd_absent |
| startup | benches/startup.sp | settle_us | <= 100 us | startup |
| | | vref_peak_pct, brownout_peak_pct | <= 110 % | startup_peak, brownout_peak |
| | | startup_final_ok | >= 1 | startup_final |
| line | benches/line.sp | sensitivity_pct_per_v | <= 0.2 %/V | line_sensitivity |
| stability | benches/stability.py | phase_margin_deg | >= 45 deg | stability |

isq_bias (benches/blocks/isq_bias_startup.sp) and vztc (benches/blocks/vztc.sp) have no row. Their figures are given for comparison with the CI corners. The trim_stage rows apply to the whole trim search at the CI corners, and the block figures are judged against the same numbers.

## Results

Figures marked "same" are equal at both supplies to the digits shown. The stage, startup, line and stability figures include the extracted ptat_stage with every other cell from its schematic. The isq_bias, vztc, trim_stage and comparator figures are from the schematic alone.

### slow_cold at 3.6 V

| Bench | Figure | 3.6 V | 2.2 V (CI corner) | Limit | Result | Run |
|---|---|---|---|---|---|---|
| stage | margins m11_vin200, m12, diode | 245, 726, 594 mV | same | >= 100 mV | met | C1 |
| isq_bias | settle to 2 % | 39.7 us | 42.9 us | no row | | C2 |
| isq_bias | operating-point unit current | 69.2 nA | 0 (zero-current state) | no row | see below | C2 |
| isq_bias_slowramp | supply at start, 1 ms ramp | 1.21 V | 1.12 V | no row | | C12 |
| vztc | vztc_v, curvature | 0.5576 V, 21.4 ppm | same | no row | | C3 |
| trim_stage | monotonic, step ratio 27 C and 125 C | 1, 1.044, 1.041 | same | >= 1, <= 1.3 | met | C4 |
| trim_stage | half_step_ratio, dvdd_off_in_range | 0.540, 1 | same | 0.4 to 0.6, >= 1 | met | C4 |
| comparator | cmp_errors, idd_off_na | 0, 0.054 nA | 0, 0.052 nA | 0, <= 10 nA | met | C6 |
| comparator_dvdd_absent | dvdd_absent_inp_mv | 0 mV | 0 mV | <= 0.1 mV | met | C5 |
| startup | settle_us, startup_final_ok | 62.7 us, 1 | 47.5 us, 1 | <= 100 us, >= 1 | met | C8 |
| startup | vref_peak_pct, brownout_peak_pct | 108.83, 108.93 % | 106.25, 108.86 % | <= 110 % | met | C8 |
| stability | phase_margin_deg | 62.34 deg | 62.34 deg | >= 45 deg | met | C7 |
| line | sensitivity_pct_per_v | 0.0064 %/V, 2.2 to 3.6 V | | <= 0.2 %/V | met | C9 |

### fast_hot at 2.2 V

| Bench | Figure | 2.2 V | 3.6 V (CI corner) | Limit | Result | Run |
|---|---|---|---|---|---|---|
| stage | margins m11_vin200, m12, diode | 154, 361, 282 mV | same | >= 100 mV | met | C1 |
| isq_bias | settle to 2 % | 24.9 us | 30.0 us | no row | | C2 |
| vztc | vztc_v, curvature | 0.5570 V, 26.3 ppm | 0.5570 V, 26.2 ppm | no row | | C3 |
| trim_stage | monotonic, step ratio 27 C and 125 C | 1, 1.043, 1.041 | same | >= 1, <= 1.3 | met | C4 |
| trim_stage | half_step_ratio, dvdd_off_in_range | 0.545, 1 | same | 0.4 to 0.6, >= 1 | met | C4 |
| comparator | cmp_errors, idd_off_na | 0, 1.16 nA | 0, 1.67 nA | 0, <= 10 nA | met | C6 |
| comparator_dvdd_absent | dvdd_absent_inp_mv | 0 mV | 0 mV | <= 0.1 mV | met | C5 |
| startup | settle_us, startup_final_ok | 36.5 us, 1 | 36.6 us, 1 | <= 100 us, >= 1 | met | C8 |
| startup | vref_peak_pct, brownout_peak_pct | 106.58, 101.10 % | 102.22, 100.12 % | <= 110 % | met | C8 |
| stability | phase_margin_deg | 60.39 deg | 60.38 deg | >= 45 deg | met | C7 |
| line | sensitivity_pct_per_v | 0.0456 %/V, 2.2 to 3.6 V | | <= 0.2 %/V | met | C9 |

### ss_cold_bcs

| Bench | Figure | 2.2 V | 3.6 V | Limit | Result | Run |
|---|---|---|---|---|---|---|
| stage | margins m11_vin200, m12, diode | 245, 726, 594 mV | same | >= 100 mV | met | C1 |
| isq_bias | settle to 2 % | 44.3 us | 40.2 us | no row | | C2 |
| isq_bias | operating-point unit current | 0 (zero-current state) | 69.2 nA | no row | see below | C2 |
| isq_bias_slowramp | supply at start, 1 ms ramp | 1.13 V | 1.22 V | no row | | C12 |
| vztc | vztc_v, curvature | failed (no operating point) | 0.5579 V, 21.3 ppm | no row | bench stopped at 2.2 V | C3 |
| trim_stage | monotonic, step ratio 27 C and 125 C | 1, 1.044, 1.041 | same | >= 1, <= 1.3 | met | C4 |
| trim_stage | half_step_ratio, dvdd_off_in_range | 0.540, 1 | same | 0.4 to 0.6, >= 1 | met | C4 |
| comparator | cmp_errors, idd_off_na | 0, 0.052 nA | 0, 0.054 nA | 0, <= 10 nA | met | C6 |
| comparator_dvdd_absent | dvdd_absent_inp_mv | 0 mV | 0 mV | <= 0.1 mV | met | C5 |
| startup | settle_us, startup_final_ok | 56.4 us, 1 | 49.1 us, 1 | <= 100 us, >= 1 | met | C8 |
| startup | vref_peak_pct | 113.03 % | 112.23 % | <= 110 % | missed | C8 |
| startup | brownout_peak_pct | 113.31 % | 113.34 % | <= 110 % | missed | C8 |
| stability | phase_margin_deg | 64.41 deg | 64.42 deg | >= 45 deg | met | C7 |
| line | sensitivity_pct_per_v | 0.0065 %/V, 2.2 to 3.6 V | | <= 0.2 %/V | met | C9 |

### ff_hot_wcs

| Bench | Figure | 2.2 V | 3.6 V | Limit | Result | Run |
|---|---|---|---|---|---|---|
| stage | margins m11_vin200, m12, diode | 154, 361, 282 mV | same | >= 100 mV | met | C1 |
| isq_bias | settle to 2 % | 28.3 us | 30.1 us | no row | | C2 |
| vztc | vztc_v, curvature | 0.5564 V, 26.1 ppm | 0.5564 V, 26.0 ppm | no row | | C3 |
| trim_stage | monotonic, step ratio 27 C and 125 C | 1, 1.043, 1.041 | same | >= 1, <= 1.3 | met | C4 |
| trim_stage | half_step_ratio, dvdd_off_in_range | 0.545, 1 | same | 0.4 to 0.6, >= 1 | met | C4 |
| comparator | cmp_errors, idd_off_na | 0, 1.16 nA | 0, 1.67 nA | 0, <= 10 nA | met | C6 |
| comparator_dvdd_absent | dvdd_absent_inp_mv | 0 mV | 0 mV | <= 0.1 mV | met | C5 |
| startup | settle_us, startup_final_ok | 36.7 us, 1 | 39.4 us, 1 | <= 100 us, >= 1 | met | C8 |
| startup | vref_peak_pct, brownout_peak_pct | 106.39, 100.71 % | 100.04, 100.08 % | <= 110 % | met | C8 |
| stability | phase_margin_deg | 63.22 deg | 63.20 deg | >= 45 deg | met | C7 |
| line | sensitivity_pct_per_v | 0.0447 %/V, 2.2 to 3.6 V | | <= 0.2 %/V | met | C9 |

### slow_hot

| Bench | Figure | 2.2 V | 3.6 V | Limit | Result | Run |
|---|---|---|---|---|---|---|
| stage | margins m11_vin200, m12, diode | 160, 459, 373 mV | same | >= 100 mV | met | C1 |
| isq_bias | settle to 2 % | 31.6 us | 32.3 us | no row | | C2 |
| vztc | as slow_cold | | | no row | | C3 |
| trim_stage | as slow_cold | | | | met | C4 |
| comparator | cmp_errors, idd_off_na | 0, 0.36 nA | 0, 0.42 nA | 0, <= 10 nA | met | C6 |
| comparator_dvdd_absent | dvdd_absent_inp_mv | 0 mV | 0 mV | <= 0.1 mV | met | C5 |
| startup | settle_us, startup_final_ok | 39.0 us, 1 | 39.3 us, 1 | <= 100 us, >= 1 | met | C10 |
| startup | vref_peak_pct, brownout_peak_pct | 106.83, 101.33 % | 100.12, 100.33 % | <= 110 % | met | C10 |
| stability | phase_margin_deg | 60.58 deg | 60.58 deg | >= 45 deg | met | C11 |
| line | sensitivity_pct_per_v | 0.0196 %/V, 2.2 to 3.6 V | | <= 0.2 %/V | met | C9 |

### fast_cold

| Bench | Figure | 2.2 V | 3.6 V | Limit | Result | Run |
|---|---|---|---|---|---|---|
| stage | margins m11_vin200, m12, diode | 237, 623, 500 mV | same | >= 100 mV | met | C1 |
| isq_bias | settle to 2 % | 41.1 us | 38.5 us | no row | | C2 |
| isq_bias | operating-point unit current | 75.5 nA | 0 (zero-current state) | no row | see below | C2 |
| isq_bias_slowramp | supply at start, 1 ms ramp | 1.01 V | 1.10 V | no row | | C12 |
| vztc | as fast_hot | | | no row | | C3 |
| trim_stage | as fast_hot | | | | met | C4 |
| comparator | cmp_errors, idd_off_na | 0, 0.060 nA | 0, 0.070 nA | 0, <= 10 nA | met | C6 |
| comparator_dvdd_absent | dvdd_absent_inp_mv | 0 mV | 0.0002 mV | <= 0.1 mV | met | C5 |
| startup | settle_us, startup_final_ok | 38.5 us, 1 | 43.6 us, 1 | <= 100 us, >= 1 | met | C10 |
| startup | vref_peak_pct, brownout_peak_pct | 105.40, 103.74 % | 103.53, 103.80 % | <= 110 % | met | C10 |
| stability | phase_margin_deg | 61.56 deg | 61.55 deg | >= 45 deg | met | C11 |
| line | sensitivity_pct_per_v | 0.0144 %/V, 2.2 to 3.6 V | | <= 0.2 %/V | met | C9 |

## Misses and failures

The start-up peaks are missed at ss_cold_bcs. With slow cold MOS and best-case passives, VREF overshoots its final value by more than 10 % during the 10 us supply ramp and after the brown-out, at both supplies. Code 0 is the worse code, and code 31 misses by less than 1.1 %.

| Corner | Bench | Figure | Value | Limit | Run |
|---|---|---|---|---|---|
| ss_cold_bcs, 2.2 V | startup | vref_peak_pct (code 0, code 31) | 113.03, 110.77 % | <= 110 % | C8 |
| ss_cold_bcs, 2.2 V | startup | brownout_peak_pct (code 0, code 31) | 113.31, 111.01 % | <= 110 % | C8 |
| ss_cold_bcs, 3.6 V | startup | vref_peak_pct (code 0, code 31) | 112.23, 110.58 % | <= 110 % | C8 |
| ss_cold_bcs, 3.6 V | startup | brownout_peak_pct (code 0, code 31) | 113.34, 111.04 % | <= 110 % | C8 |

The vztc bench stops at ss_cold_bcs and 2.2 V. The temperature sweep finds no operating point (gmin and source stepping fail, then the transient operating point reports "timestep too small"), and at -38 C ngspice names the junction HBT (xjp.xq1). The same bench runs at slow_cold and 2.2 V, so the best-case passives and HBT are what make it fail. The log is in `build/crossings/vztc/spec/vztc/ss_cold_bcs_vdd_2.2/run.log` (C3).

The isq_bias operating point returns the zero-current state at slow_cold and 2.2 V (a CI corner), at ss_cold_bcs and 2.2 V, and at fast_cold and 3.6 V. The bench prints a unit current of about 1e-7 nA there, against 69 to 76 nA after the 10 us ramp, so op_vs_tran_pct is -100 %. The 10 us ramp settles at every corner, and the 1 ms ramp of benches/blocks/isq_bias_slowramp.sp starts the loop at 1.01 to 1.27 V of supply at every corner and both supplies (C12). The startup bench steps its operating point down from 125 C because a cold operating point found from scratch can land on a false state, and that stepped point is in the running state at the same three points (VREF 492 to 500 mV at code 0, C8 and C10). The zero-current state was therefore seen only in the isq_bias bench, whose operating point is found from scratch and all three points are at -40 C. No row reads this figure. Note that the design note "isq_bias start-up" (section "DC start-up") records the operating point in the running state at slow_cold, which this run at slow_cold and 2.2 V does not reproduce.

## Not run

The crossings cover only the shortest bench of each block and the start-up, line and stability benches of the whole reference. These were not run at the crossings:

- The search, drift, zero_tc, trim, model, idd and noise benches of the CI configuration. The search_corners, drift and trim rows are therefore not judged at any crossing.
- The longer block benches (cmp_offset, since replaced by the comparator run of the model bench, cmp_enable, cmp_kickback, isq_bias_line and ptat_stability).
- Mismatch samples. Every run is the nominal draw.
- A typical crossing (tt MOS with passives at an extreme, or tt at 2.2 V and 3.6 V).

vztc gave no figures at ss_cold_bcs and 2.2 V, as described above. No bench took longer than 10 minutes at one corner, so nothing was skipped for time.

## Start-up rerun on the present design

The start-up misses at ss_cold_bcs were found before three later changes: the wider divider that raised the zero-TC voltage, the first stage left without mirror precharge, and the drawn trim stage. The start-up bench was run again at the two crossings of transistors against passives, with the trim stage simulated from its merged extraction as in CI (run C13, commit 6c9cbd9, `signoff sim -j 2 --out build/crossings/startup_now doc/crossings/crossings.toml startup --corner ss_cold_bcs,ff_hot_wcs --at vdd=2.2,3.6`). Every figure now meets its limit.

| Corner | VDD | settle_us | vref_peak_pct | brownout_peak_pct |
|---|---|---|---|---|
| ss_cold_bcs | 2.2 V | 73.8 | 101.6 | 103.2 |
| ss_cold_bcs | 3.6 V | 68.9 | 100.8 | 103.1 |
| ff_hot_wcs | 2.2 V | 35.9 | 105.8 | 103.8 |
| ff_hot_wcs | 3.6 V | 46.0 | 101.9 | 102.7 |

The other benches of this page were not rerun on the present design.
