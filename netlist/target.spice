* trim target
.param vztc = 0.5792
* Zero-TC VREF of the whole reference at 27 C, tt corner, schematic: zero_tc_mv of `signoff sim signoff/rumtrimref.toml zero_tc --corner tt`, with MPB 144u/8.5u and MPT 30u/8.5u in vdiv.
* The junction and divider alone gave 0.5594 V with the former 9u/17u divider (benches/blocks/vztc.sp, tt corner, schematic).
