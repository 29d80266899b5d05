* trim target
.param vztc = 0.5792
* Zero-TC VREF of the whole reference at 27 C, tt corner, schematic (benches/zero_tc.py, zero_tc_mv).
* The junction and divider alone give 0.5594 V (benches/blocks/vztc.sp, tt corner, schematic).
