# model: mismatch coverage

## What was seen

The model bench at tt gave a VREF sigma before trim of 0.95 mV and a trim yield of 100 %. The search bench, run on the whole reference with the kit's mismatch sections (20 fixed-seed samples at tt, schematic), gave a sigma of 6.43 mV at code 16 and 27 C. The drift bench on the same samples found three of twenty above 75 ppm/C after the on-chip search.

## Cause

The model drew only the threshold of the divider, the chain pairs and their mirrors, each measured in a block bench. The bias core, the junction legs, the HBT, the tails and the trim switches were left out, and so was every term of the kit's mismatch sections other than delvto. At tt and 27 C the bias core alone gives 7.1 mV at VREF. Its two 2 um by 3.5 um NMOS (MN2 and MN3) give 4.4 mV each, and MN4, MPDS and MN5 follow with 2.5, 1.5 and 1.2 mV. The npn13G2, whose area the kit draws with a 10 % sigma, adds 1.4 mV. The bias error is not proportional to absolute temperature, because a change of the bias current moves the inversion level of every pair. About a third of it is left after the trim, 2.4 mV sigma at 125 C.

## Fix

The bench now alters every mismatch parameter of the whole reference at midscale and takes central differences of VREF at -40, 27 and 125 C. This covers delvto and factuo of every MOS in the bias, junction, divider, chain and trim stage, and the area of the npn13G2. The current-factor sigma of a MOS also carries the kit's width and length spread. Each operating point starts from node sets of the nominal point, which keeps the 1900 points near two minutes. At slow_cold and -40 C the first point from the node sets still needed the transient fallback, so the bench allows one fallback in each sensitivity run and checks the first two points against the downward temperature sweep of the whole reference. The model splits each sensitivity into a part proportional to absolute temperature, which the trim removes, and a remainder that is zero at 27 C.

With the cells of this pass, the model bench at tt gives a sigma before trim of 7.2 mV over 1000 samples (7.3 mV from the sum of variances), 14 % above the 6.43 mV of the transistors. Its trim yield is 80 % with a median drift of 45 ppm/C, against 17 of 20 and a median of 44.5 ppm/C in the drift bench. The yield at slow_cold and fast_hot is 80 % and 79 %. The bias core, not the trim, now sets the yield. The comparator is left out of the draw. It is powered down while VREF is measured, and a sweep of all its devices at tt moved VREF by less than 1 uV.
