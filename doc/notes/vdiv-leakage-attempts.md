# vdiv: narrower devices against the well leakage

## What was seen

The design review of the raised zero-TC voltage (finding Z1) found that the junction leakage of the divider's source and drain diffusions into its n-well carries about 3.6 nA into vout at ss and 125 C, which lifts vout by 5.5 mV there. The kit varies no leakage over corners or in mismatch, so the real drift could be larger than the benches show.

## Attempts

The leakage scales with the width of the diffusions and the divider current with W/L, so the fix tried was the same W/L at a smaller width. Both attempts ran the zero_tc bench at tt on the schematic (`signoff sim signoff/rumtrimref.toml zero_tc --corner tt`), with the cells of the present design otherwise.

| Attempt | MPT | MPB | Zero-TC VREF | Best box at tt | Target offset |
|---|---|---|---|---|---|
| present design | 30u/8.5u | 144u/8.5u | 579.3 mV | 19.5 ppm/C | within 1 mV |
| 1 | 7.5u/2.125u | 36u/2.125u | 562.8 mV | 29.0 ppm/C | -16.4 mV |
| 2 | 15u/4.25u | 72u/4.25u | 587.2 mV | 25.7 ppm/C | +8.0 mV |

At the same W/L the divider ratio did not stay put. The shorter lv PMOS devices moved the ratio at 27 C (by -17 mV at VREF in attempt 1 and +8 mV in attempt 2) and bent its temperature curve, so the best box of the whole reference grew by 6 to 10 ppm/C. Either change would also move the trim target and need the trim range, search and drift rows repeated at every corner.

## Outcome

Neither attempt was adopted. The divider stays at 30u/8.5u and 144u/8.5u, and the finding stays open on the pending list. A fix that keeps the long devices would have to take the leakage from a dummy diffusion of equal area on the opposite side of vout, which has not been tried.
