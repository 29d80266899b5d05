# ptat_stage: loop stability in the whole reference

## What was seen

The whole-reference stability bench gave phase margins of 32 deg in stage 1, 27 deg in stage 2 and 34 to 35 deg in stage 3 at tt on the schematic, with the loops crossing over at 480 to 570 kHz. The ptat_stage mirror then had fourteen units of 10u x 25u. Shrinking the mirror alone made the margin worse. With units of 4u x 25u, stage 2 fell to 17.6 deg at tt, and units of 20u x 25u raised it only to 35.7 deg.

## Cause

The mirror capacitance was not what limited the loop. A large mirror puts its pole well below the crossover, where the mirror path has already rolled off, and a small one moves that pole up toward the crossover. The output node had no dominant pole, so the loop crossed over close to the other poles of the stage.

## Fix

A 2 pF MIM capacitor (cap_cmim, 36.5u x 36.5u) on vout makes the output pole dominant and brings the crossover down to 90 to 220 kHz. With the output pole dominant, a smaller mirror helps, so the units are now 4u x 25u, which gives 500 um2 on the output side and 900 um2 on the diode side. The worst margin of stages 1 to 3 is now 60.2 deg at tt and 62.0 deg at fast_hot in the whole-reference stability bench. At slow_cold it is 60.1 deg, from a copy of that bench with one reference a run and node sets on the stage outputs. The slope per stage moved by less than 0.5 uV/K.

## Hazard at slow_cold

At slow_cold the operating point of the whole-reference stability bench fails, and ngspice falls back to a transient operating point. That point left stage 4 railed near 0.85 V, and its loop showed a meaningless 122 deg at 18 Hz. With node sets on the stage outputs and the comparator latch, the operating point converges. Read slow_cold margins only from a run whose operating point converged.
