# rumtrimref: trim target

## What was seen

With the trim target set to the zero-TC voltage of the junction and divider alone (0.5594 V from the vztc block bench at tt), the chain sized for zero slope put VREF near 0.521 V at 27 C, and the search ran to the end of the code range.

## Cause

The pairs run near inversion level 2, so each step is not a pure PTAT voltage. At tt with the real bias source, a ptat_stage step of the first sizing was about 40 mV at 27 C with a slope of 166 uV/K, which extrapolates to about -9.6 mV at 0 K. Four steps remove some 40 mV of non-PTAT voltage from the sum.

## Fix

The trim target is the zero-TC voltage of the whole reference: the VREF at 27 C of the trim setting that gives the smallest box over -40 to 125 C at tt. The zero_tc bench measures it and netlist/target.spice holds it for every bench. With the present cells it is 0.5154 V at code 16.6, with a best box of 22.0 ppm/C (schematic, tt, `signoff sim signoff/rumtrimref.toml zero_tc --corner tt`). The bench also prints target_offset_mv, the difference between the stored target and a fresh measurement, so a change of the design that moves the target shows at once.
