# Leaf sheets drawn as the source

## What was seen

Every leaf sheet was typed out by a Python writer: each device carried four net labels and no wire, so the sheet was a netlist in the shape of a drawing, and a reader of isq_bias could not follow the current from the core to the legs. The writers, not the sheets, were what got edited.

## What changed

All six leaf cells (isq_bias, ctat_junction, vdiv, ptat_stage, ptat_trim_stage, trim_comparator) are now drawn in xschem's own format as wired sheets, and the three writers (xschem/generate_bias_cells.py, generate_ptat_cells.py and generate_trim_comparator.py) are removed. Supply runs along the top, ground along the bottom; each leg is a column (source, cascode, drain node, NMOS); the mirror and cascode gates of a group are joined by gate lines; the start-up, filter, bypass, one-shot, deep-dip reset and detector are groups of their own. isq_bias is drawn in two tiers. A net is labelled where it leaves its group or the cell, and inner nets that the estimated wire loads, the benches or the error model name (md, vx, dn5 and so on) carry a wire name. The estimated wire loads sit in one block between the tiers, each on the net it names. Each device has a short note on the reason for its size, carried over from the typed-out sheets and shortened.

In the two stages the tail sits over the pair, whose sources and well join on one common line, the pair's drains run down to the NMOS mirror, and the mirror's units (or the trim stage's segments over their switches) share one gate line, the diode side on the left and the output side on the right. The trim stage's array is small enough as a schematic (seven segments a side) to be drawn like the rest, so no script types it out; its DVDD inverters form a group of their own. trim_comparator is drawn in two tiers: the preamplifier, latch, hold latch and input switch on vdd, then the control logic on dvdd (nand gates and inverters, inputs labelled) with the three level shifters and the keepers for an absent dvdd.

## Equivalence run

Before the writer was removed, the netlist that xschem writes from each new sheet was compared with the one it wrote from the typed-out sheet of the commit before (xschem -n -s -q -x on both, then `netgen -batch lvs` with the kit's ihp-sg13g2_setup.tcl):

| Cell | Devices, old and new | netgen |
|---|---|---|
| isq_bias | 124 and 124 (82 after netgen merges the parallel wire loads) | Circuits match uniquely |
| ctat_junction | 22 and 22 | Circuits match uniquely |
| vdiv | 3 and 3 | Circuits match uniquely |
| ptat_stage | 23 and 23 | Circuits match uniquely |
| ptat_trim_stage | 45 and 45 | Circuits match uniquely |
| trim_comparator | 89 and 89 | Circuits match uniquely |

A sorted comparison of the device lines gave the same result with net names kept: every line is identical except that the two inner nodes of the start-up pull-up stack, su1 and su2, are now named by xschem (net1, net2), and ctat_junction's leg nodes m1 to m10 are net1 to net10. No bench or model reads those nodes; both stages and the comparator keep every net name. The planted faults bias_pair_small_area and mirror_unit_on_vss were made again against the new sheets and apply to them; the second now cuts the eleventh diode unit's drain from the mirror line and labels it vss, which gives the same netlist as before (MD11's drain on vss).

No bench was run for the redrawing alone, since the netlists are the same device for device and net for net. The clean-clone CI run at commit eee6ef7, after the redrawing, met every row of both configurations, with LVS of both drawn cells matching and every planted fault caught as before (mirror_unit_on_vss still the listed miss).
