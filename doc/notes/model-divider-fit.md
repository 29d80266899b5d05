# model: divider ratio after the divider was widened

## What was seen

After the lower divider device was widened to 144u/8.5u, the model bench at slow_cold gave a model agreement of 1.30 mV against the limit of 1 mV, with a divider fit residual of 1384 uV (schematic, `signoff sim signoff/rumtrimref.toml model --corner slow_cold`). At tt and fast_hot the agreement stayed within limits (0.59 and 0.31 mV).

## Cause

MPB runs in weak inversion and the divider current falls to about 0.5 nA at ss and -40 C. The ratio vout/vin then bends at cold more than a quadratic in temperature can follow.

## Fix

The divider ratio is now fitted as a cubic in temperature, in the model and in the B-source expression of the model bench. With the cubic, the model bench gives:

| Corner | Divider fit residual | Model agreement | Trim yield |
|---|---|---|---|
| tt | 250 uV | 0.33 mV | 100 % |
| slow_cold | 562 uV | 0.57 mV | 99.9 % |
| fast_hot | 109 uV | 0.22 mV | 100 % |

## Leakage term

The cubic still left 562 uV of residue at slow_cold, at the two ends of the sweep that set the box, because the divider ratio follows the well leakage of the wide divider devices, which grows about 4000 times from 27 C to 125 C. The ratio fit now adds a term a exp(-Eg/k (1/T - 1/T0)) with Eg = 1.12 eV, solved with the polynomial by linear least squares. At slow_cold the divider fit residual fell from 562 to 79 uV and the model agreement from 0.55 to 0.27 mV, with the trim yield unchanged at 99.9% (schematic cells and extracted core, `signoff sim signoff/rumtrimref.toml model --corner slow_cold`).
