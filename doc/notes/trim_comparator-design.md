# Trim comparator design notes

These notes record what failed while the trim comparator was sized, why, and what was changed. All figures come from the schematic.

## Triode preamp loads followed the common mode

The first preamp loaded the input pair with long NMOS devices in triode, their gates on the pair's common source. The operating-point bench showed the preamp outputs at 1.25 V for a 0.45 V input common mode and at 0.26 V for 0.7 V at tt, so the pair left saturation at the low end. The load current depends on the tail voltage, which moves one for one with the input common mode. The loads are now a current sink mirrored from a unit-leg reference (80 % of the branch current) in parallel with a diode that carries the rest, which fixes the output level near one NMOS VGS.

## Slow recovery after a large input

With a 4-unit tail and sinks at 90 % of the branch current, cmp_decide at tt decided a -0.3 mV input wrongly when it followed +20 mV, and the reverse case as well. A large input drives the losing branch below its sink current, the sink pulls that node to vss, and only the small surplus recharges it. The split is now 80/20 and the tail is 8 units, so the node recharges within the tracking half period. cmp_decide then gave no wrong decision at tt, slow_cold and fast_hot.

## Decision memory through the hold latch

The first hold latch gated its set and reset devices with the inverted clock, stacked under the devices driven by the latch nodes. At the strobe the internal node on the side that held a high output discharged and kicked the latch node through the gate capacitance, so cmp_decide at tt repeated the previous decision for a 0.3 mV input. The latch nodes are now pulled to vss during reset, and the set and reset devices drive the hold latch directly, because a node held at vss leaves them off and carries no memory.

## First offset estimate too high

cmp_offset at tt first gave 0.76 mV sigma. The 5 um2 preamp diodes alone added 0.47 mV, and the 160 um2 sinks added 0.19 mV. The diodes are now 4u/45u, the sinks 6.4u/100u and the latch pair 10u/10u, which gives 0.24 mV at tt.

## Settling after enable

The input pair sits in wells tied to the tail node, so the tail carries the gate-to-well capacitance of both 1500 um2 devices and takes about 8 us to charge after en rises. The inp gate now joins the pair only at the first clock edge after enable, as described in the trim comparator enable and disable notes, so the tail settles while both gates sit on inn.

The cmp_offset block bench that gave these figures has since been replaced by the comparator mismatch run of the model bench, which biases the comparator from isq_bias, puts its inputs at the trim target and takes every device's sigma from the kit's mismatch coefficients. It gives 0.244 mV at 27 C with the process and supply of tt, slow_cold and fast_hot (schematic, `signoff sim signoff/rumtrimref.toml model --corner CORNER`). The old deck fed both bias pins from one ideal 100 nA leg, held its inputs at 0.5 V and resolved the cross pair on a 25 uV staircase, coarser than the shift it measured.
