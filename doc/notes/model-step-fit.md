# model: slope factor of the PTAT steps

## What was seen

With the slope factor of each step fitted as a straight line in temperature, n(T) = n0 + n1 (T - 27), the ptat_stage block bench at tt left a fit residual of 0.54 mV at -40 C and 0.45 mV at 125 C, with the opposite sign near 50 C. Four steps added these errors, and the model bench gave an agreement of 3.1 mV against the whole reference at code 16 (limit 1 mV).

## Cause

The pairs run near inversion level 2, so the step is n phi_t times a difference of ACM inversion functions rather than n phi_t ln(K1 K2). The effective n rises with temperature and bends, because the inversion levels fall as the die heats. A step that is linear in n therefore cannot follow it. The block benches themselves agreed with the same nodes in the whole reference within 0.05 mV per stage, so the error lay in the fit alone.

## Fix

n(T) is now a quadratic in T - 27. The residual fell to about 0.07 mV per step, and the agreement at tt fell to 0.39 mV with the same cells. The model bench prints the fit residual of every block, so a fit that stops following its bench shows there first.
