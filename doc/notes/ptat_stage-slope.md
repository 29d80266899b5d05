# ptat_stage: step and slope

## What was seen

With K2 built from seven diode units over two output units (K2 = 3.5, K1 = 1), the ptat_stage bench at tt gives a step of 82.4 mV at 27 C and a slope of 218 uV/K from -40 to 125 C. A pure PTAT step of 82.4 mV would have a slope of 274 uV/K. A step of 60 to 75 mV, as the weak-inversion estimate suggests, gives only 160 to 195 uV/K.

## Cause

M12 runs at an inversion level near 2 and M11 near 7, so the step is n phi_t times the difference of the ACM inversion functions, not n phi_t ln(K1 K2). The bench tail is a fixed 0.6 uA, while the specific current of the hv PMOS rises with temperature, so both inversion levels fall as the die heats and the step grows less than PTAT. The hv PMOS slope factor is also about 1.54, not 1.3.

## Fix

The unit count is chosen from the measured slope, not from the step. The slope changes by about 22 to 26 uV/K for each diode unit added near seven units. When isq_bias exists, the stage bench should be rerun on it, because a tail that tracks the specific current moves the slope toward the step divided by T.

## Later sizing

With the real isq_bias, whose current tracks the specific current, the steps became closer to PTAT and steeper: 332 uV/K a stage at K2 = 3.5. The unit count was then set on the whole reference rather than on this bench, by the zero_tc bench at tt: K2 = 10/6 in the three ptat_stage cells and 7/4 fingers a unit in the trim stage put the zero-TC setting at code 18.3. This bench, with its fixed 100 nA bias, now reads about 89 to 105 uV/K, which is no longer the figure that sets the unit count.

When the lower divider device was widened, the divider's slope steepened, and each ptat_stage got an eleventh diode unit (K2 = 11/6). The zero_tc bench at tt then puts the zero-TC setting at code 15.1.
