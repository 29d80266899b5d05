# vdiv current

## hv devices starve the divider

Both two-transistor dividers built from hv devices ran far below the current that the first pair's gate needs to settle during start-up. In the vztc testbench (benches/blocks/vztc.sp, schematic) with devices of 150 um2, the hv PMOS divider drew 16 pA at tt and 27 C, and 0.04 pA at slow_cold and -40 C. The hv NMOS divider drew 0.27 nA at tt and 2.2 pA at slow_cold. Each device sees a fraction of VBE, 0.25 to 0.37 V, against a threshold near 0.65 V for the hv devices.

## lv PMOS divider

The divider now uses sg13_lv_pmos, the design's one exception to hv devices. Its terminals stay under 0.9 V, inside the rating of the low-voltage device. Both devices are w 9u, l 17u (153 um2 each), in one n-well on vin. At 1 pF on vout, the small-signal time constant C n phi_t / I_div stays near 12 us at slow_cold and -40 C. At fast_hot and 125 C the divider takes about 4.5 % of the junction current.

| Corner (vztc testbench, schematic) | I_div at 27 C | I_div at -40 C | I_div at 125 C | Largest VBE shift from the divider |
|---|---|---|---|---|
| tt | 17.5 nA | 13.8 nA | 30.9 nA | 0.76 mV |
| slow_cold | 4.4 nA | 2.2 nA | 12.2 nA | 0.35 mV |
| fast_hot | 58.5 nA | 62.9 nA | 73.8 nA | 1.73 mV |

The lower slope factor of the lv device moved VZTC from 0.6248 V to 0.5594 V at tt.

## Wider lower device

To raise the zero-TC voltage, MPT is now 30u/8.5u (255 um2) and MPB 144u/8.5u. MPB runs in weak inversion, and the junction and divider extrapolate to 0.627 V at 0 K instead of 0.558 V. These figures come from a temperature sweep of the junction and divider alone, from -40 to 125 C on the schematic, with the MOS corner set to tt, ss or ff and the HBT typical.

| MOS corner | I_div at 27 C | I_div at -40 C | I_div at 125 C | Zero-TC voltage |
|---|---|---|---|---|
| tt | 12.3 nA | 3.9 nA | 59.0 nA | 0.627 V |
| ss | 2.6 nA | 0.52 nA | 25.2 nA | 0.625 V |
| ff | 59.7 nA | 31.3 nA | 161.6 nA | 0.628 V |

The divider now takes up to 16 % of the junction current at 125 C, and the benches of the whole reference include that loading. The smaller current at cold slows vdiv, so the start-up bench at slow_cold settles in 61.0 us at 2.2 V, against at most 41.6 us before (schematic, `signoff sim signoff/rumtrimref.toml startup --corner slow_cold`). The first table belongs to the former 9u/17u devices.
