# isq_bias: mismatch of the bias current

## What was seen

In a 20-sample mismatch run of the whole reference at tt (drift bench with the kit's mismatch sections, schematic), VREF before trim had a sigma of 6.4 mV, and 3 of 20 samples missed 75 ppm/C after the on-chip trim, the worst at 152.6 ppm/C. The drift grew with the distance of the trimmed code from midscale, so most of the spread was not PTAT. The error model's sensitivities traced 94% of the variance to isq_bias: MN2 and MN3 of the specific-current cell (2u x 3.5u, 7 um2 each) gave 4.4 mV each at VREF, MN4 2.5 mV, MPDS 1.5 mV and MN5 1.2 mV.

## Cause

The bias current sets the inversion level of every pair, and the pairs run near inversion level 2, where each step depends on the current. A 1% error in the current moves VREF by about 1.1 mV, and about a third of it survives the PTAT trim. The core devices were sized for a fast loop, not for matching.

## Fix

The devices of the core were scaled up at constant W/L: MN2 and MN3 to 8u x 14u, MN4, MNO, MNC, MNE2 and MNK to twice the width at L 4u, MN5 to 320u x 4u, and the core PMOS legs to 2.4u x 24u (9.6u x 24u for MPBS). In the same mismatch run the sigma before trim fell to 2.4 mV and the worst drift after trim to 40.3 ppm/C; the model gives 2.8 mV and a trim yield of 100% at tt. The unit current rose from 101 to 117 nA at tt and the reference's supply current from 4.67 to 5.41 uA. The loop now settles to 2% in 29 to 42 us (isq_bias_startup block bench), but VREF still settles within 1% by 42 us at every corner. The trim target moved to 0.5154 V and was measured again with the zero_tc bench.
