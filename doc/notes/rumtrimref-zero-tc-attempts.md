# rumtrimref: raising the zero-TC voltage

## What was seen

The zero-TC VREF of the reference was 0.5154 V at tt, against the specification's "about 0.7 V". The junction and divider alone extrapolate to about 0.558 V at 0 K, and the four steps of the chain extrapolate to about -10 mV each, so the chain removes some 40 mV.

## Cause

Each step is n phi_t times the difference of the ACM inversion functions of M11 and M12, and its 0 K intercept follows from how their inversion levels move with temperature. The tail current of isq_bias tracks an NMOS specific current, which rises faster with temperature than the specific current of the hv PMOS pairs. The inversion levels therefore rise as the die heats, every step grows faster than PTAT, and its intercept is negative. A tail that rises slower than the PMOS specific current makes the intercept positive, and a higher inversion level enlarges the intercept of either sign.

The figures below come from a plain ngspice temperature sweep of one ptat_stage (K2 = 10/6, input at 0.3 V, loaded by a second stage) from -40 to 125 C at tt, on the schematic. The fixed tails are a cascoded unit leg fed from a current source proportional to T^a.

| Pair W (L 13u) | Tail | Step at 27 C | Slope | Intercept at 0 K |
|---|---|---|---|---|
| 30u | isq_bias (about T^1.6) | 36.8 mV | 156 uV/K | -9.9 mV |
| 30u | fixed, a = 0 | 35.0 mV | 90 uV/K | +8.0 mV |
| 30u | fixed, a = 1 | 35.0 mV | 127 uV/K | -2.8 mV |
| 7.5u | isq_bias | 60.5 mV | 268 uV/K | -19.9 mV |
| 7.5u | fixed, a = 0 | 56.7 mV | 128 uV/K | +18.5 mV |
| 60u | isq_bias | 30.2 mV | 125 uV/K | -7.1 mV |

With the present bias, a higher inversion level makes the chain worse, and the intercept changes sign near a tail exponent of 0.75. Unequal pair lengths (M12 at 4u or 2u) did not change the sign either.

The divider gives a second lever. With MPB much wider than MPT, MPB runs in weak inversion and MPT closer to moderate inversion, and the zero-TC voltage of the junction and divider rises from 0.558 V (both 9u/17u) to 0.607 V (MPB 72u/17u) 0.627 V (MPT 30u/8.5u, MPB 144u/8.5u) and 0.639 V (MPT 18u/8.5u, MPB 144u/8.5u), all at tt. These come from a temperature sweep of the junction and divider alone on the schematic. The divider's own slope steepens at the same time, so the chain must supply more slope.

## Attempts

Each attempt was measured with the bench commands below, with the trim target updated from the tt zero_tc run before the other runs. Every figure is from the schematic.

```
signoff sim signoff/rumtrimref.toml zero_tc --corner CORNER
signoff sim signoff/rumtrimref.toml drift --corner CORNER -j 3
signoff sim signoff/rumtrimref.toml trim --corner CORNER
```

1. Divider. MPT went from 9u/17u to 30u/8.5u and MPB from 9u/17u to 144u/8.5u. Each ptat_stage got an eleventh diode unit (K2 = 11/6) to restore the slope, and the width of MPT was set so that the zero-TC code sits near midscale.
2. Attempt 1 plus a flatter pbias. In isq_bias, MNO was halved to 80u/4u and an lv NMOS MNOL (1u/128u) in weak inversion on vn was placed beside it. Its lower threshold makes its share of the output current fall with temperature, so the tail current is about flat. The ptat_stage mirror became 13/4 units and the trim stage 8/3 fingers a unit.
3. As attempt 2 with a smaller lv share (MNOL 1u/384u), ptat_stage at 13/5 units and the trim stage at 9/4 fingers a unit.

Zero-TC figures (zero_tc bench, each corner's own process, supply and temperature):

| Attempt | Corner | Zero-TC VREF | Zero-TC code | Best box |
|---|---|---|---|---|
| 1 | tt | 579.2 mV | 15.1 | 19.2 ppm/C |
| 1 | slow_cold | 579.2 mV | 10.6 | 14.2 ppm/C |
| 1 | fast_hot | 578.9 mV | 19.1 | 27.1 ppm/C |
| 2 | tt | 689.0 mV | 11.5 | 56.7 ppm/C |
| 2 | slow_cold | 697.7 mV | 8.8 | 74.0 ppm/C |
| 2 | fast_hot | 676.6 mV | 11.1 | 45.7 ppm/C |
| 3 | tt | 621.1 mV | 13.9 | 21.2 ppm/C |
| 3 | slow_cold | 623.6 mV | 8.6 | 42.3 ppm/C |
| 3 | fast_hot | 615.8 mV | 16.9 | 11.0 ppm/C |

Drift after the on-chip search (drift bench, 3.3 V, nominal sample and 20 mismatch samples at the seed of the configuration). The limit is 75 ppm/C at every corner and 40 ppm/C for the stretch row at tt.

| Attempt | Corner | Drift, nominal | Drift, 20 samples |
|---|---|---|---|
| 1 | tt | 19.7 ppm/C | 21.2 to 39.3 ppm/C |
| 1 | slow_cold | 15.5 ppm/C | 13.8 to 42.5 ppm/C |
| 1 | fast_hot | 28.6 ppm/C | 28.3 to 45.7 ppm/C |
| 2 | tt | 57.9 ppm/C | 56.1 to 66.0 ppm/C |
| 2 | slow_cold | 94.5 ppm/C | 88.9 to 96.9 ppm/C |
| 2 | fast_hot | 79.5 ppm/C | 66.5 to 90.3 ppm/C |
| 3 | tt | 21.6 ppm/C | 20.7 to 38.7 ppm/C |
| 3 | slow_cold | 49.6 ppm/C | 42.0 to 61.0 ppm/C |
| 3 | fast_hot | 31.6 ppm/C | 18.5 to 56.6 ppm/C |

Attempt 2 fails the drift row at slow_cold and fast_hot and the stretch row at tt. Because the lv share of the tail current changes exponentially with temperature, the steps curve upward, and the best box grows with every millivolt gained. Attempt 3 keeps the drift but fails the trim range: its code step falls from 1.56 to 1.33 mV and VREF at a fixed code moves more between corners, so the range reaches only -8.8 mV at slow_cold and +12.0 mV at fast_hot, against 15 mV.

## Fix

Attempt 1 is adopted, since it is the only one that keeps every row met. The trim target is 0.5792 V. Note that the flatter pbias of attempts 2 and 3 does reach 0.62 to 0.69 V, but it needs a wider trim range and less curvature before it can be used.

The rows checked on attempt 1, one bench at a time at each corner:

| Row | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Trim range low | -22.95 mV | -16.33 mV | -29.03 mV | at most -15 mV |
| Trim range high | +23.36 mV | +30.22 mV | +17.15 mV | at least 15 mV |
| Largest step ratio, 27 C | 1.045 | 1.050 | 1.045 | at most 1.3 |
| Largest step ratio, 125 C | 1.046 | 1.046 | 1.046 | at most 1.3 |
| Half step | 0.546 | 0.543 | 0.548 | 0.4 to 0.6 |
| VREF with DVDD absent in range | yes | yes | yes | in range |
| Line sensitivity | 0.014 %/V | 0.009 %/V | 0.045 %/V | at most 0.2 %/V |
| Supply current | 5.41 uA | 3.17 uA | 8.37 uA | at most 8 uA, at tt only |
| Start-up, 2.2 and 3.6 V | 38.5 us | 61.0 us | 36.4 us | at most 100 us |
| Phase margin | 61.1 deg | 67.5 deg | 63.1 deg | at least 45 deg |
| Margin of M11 with its input at 0.2 V | 214 mV | 250 mV | 161 mV | at least 100 mV |
| Margin of M12 | 574 mV | 723 mV | 358 mV | at least 100 mV |
| Margin of the mirror diode | 465 mV | 592 mV | 279 mV | at least 100 mV |
| Search, nominal sample | -0.025 % | +0.111 % | -0.140 % | within 0.6 % |
| Search, 20 samples | -0.13 to +0.23 % | -0.11 to +0.49 % | -0.16 to +0.25 % | within 0.6 %, at tt only |
| Trim yield, 1000 model samples | 100 % | 99.9 % | 100 % | at least 99 % |
| Model against transistors | 0.33 mV | 0.57 mV | 0.22 mV | at most 1 mV |

The benches were `trim`, `line`, `idd`, `startup`, `stability`, `stage`, `search` and `model`, each run as `signoff sim signoff/rumtrimref.toml BENCH --corner CORNER`. The start-up at slow_cold is slower than before (61.0 us against at most 41.6 us), because the wide MPB leaves vdiv with a smaller current at cold. The model rows are from the model bench after its divider ratio became a cubic fit, because the quadratic missed by 1.30 mV at slow_cold. The comparator benches were not rerun, since neither the comparator nor its bias changed.
