# model: trim yield against a stale target

## What was seen

The model bench at tt and at slow_cold gave a trim yield of 0 % with a median drift near 110 ppm/C, while the model agreed with the transistors within 0.5 mV. Every sample was trimmed to codes 15 to 20.

## Cause

The trim target in the netlist was still 0.5209 V, while the cells of that moment had their zero-TC VREF near 0.507 V. The zero_tc bench at tt gave 506.55 mV at code 7.4, and the model's flattest code at tt was code 8 at 507.3 mV. Trimming 14 mV above the zero-TC voltage adds a PTAT slope that no sample can meet.

## Fix

The target was measured again with the zero_tc bench and became 0.5067 V (0.5154 V after the later resize of isq_bias). With that target and the cells that followed (ten diode units over six output units in ptat_stage), the model bench gives 100 % at tt, slow_cold and fast_hot. The bench also prints yield_at_flattest_target_pct, the yield with the model's own flattest setting as the target, so a target that has fallen behind the cells shows as a gap between the two yields.
