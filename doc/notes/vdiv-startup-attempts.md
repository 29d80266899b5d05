# vdiv: a start-up path of the divider's own

## What was seen

The divider carries about 0.5 nA at ss and -40 C. Its output node holds about 0.7 pF of its own (mostly MPT's gate, which couples it to vin) and 0.7 to 1.1 pF of the first pair's input gate, so its small-signal time constant there is some 40 to 60 us. In the whole reference, vdiv reaches its final value only because the first pair's source and well couple charge into it at power-up (design review Z2). The drawn front end will hold the divider to 30 us from vbe within 1% to vdiv within 1%, from vdiv at 0 V and with no charge coupled in from other cells.

The runs below drive the divider from the real isq_bias and ctat_junction on a 10 us ramp of VDD, load vdiv with a copy of the first pair's input device (30u/13u) whose source and well are held at 1.2 V, and measure the time from vbe's last entry into its 1% band to vdiv's. They were hand decks on the schematics, with the corner headers that signoff writes.

| Run | tt | slow_cold | fast_hot |
|---|---|---|---|
| Divider alone | 1.5 us | 62.7 us | 0.6 us |

## Attempts

1. A replica of the divider at the same lengths and k times the width (MPT 30k/8.5u, MPB 144k/8.5u), powered from vbe through an hv NMOS switch and joined to vdiv by a second one while kick is low. Its capacitance grows with its current, so it is no faster than the divider itself, and MPT's gate couples its output to vin, so it lands high: at slow_cold with k = 4 vdiv rose to 0.524 V against 0.459 V final (+14%) and stayed above 1% until 74.6 us. At tt and fast_hot the replica's current pulled vbe down while it was joined, and vdiv left the band until 26 to 31 us. k = 2 behaved the same.
2. The same replica at a shorter length, L 4.25u and 2.83u with the widths of the divider, so that it charges two to three times faster for its capacitance. Its output lay 1.35 to 1.89% (L 4.25u) and 1.92 to 2.64% (L 2.83u) above the divider's at the three corners, and vdiv then needed 66 to 67 us at slow_cold to come back within 1%. Scaling the width of such a replica moved its output by -5 to -10% instead of leaving it, because the lv PMOS's junction and gate currents do not scale with W/L at these currents.
3. A capacitor of 0.2, 0.4 and 0.8 pF from vdiv to vss, so that vdiv lands at the divider's ratio of vbe as vbe rises (the DC ratio is 0.608 to 0.612 at the three corners, the capacitive ratio 0.88 unloaded). vdiv then approached from below and took 85, 94 and 112 us at slow_cold, because the added capacitance slows the last percent more than it improves the landing.

4. A capacitive divider beside the resistive one: a MIM from vbe to vdiv and one from vdiv to vss, sized so that the capacitive ratio, the pair's gate included, equals the DC ratio and vdiv follows vbe as it rises (ideal capacitors in hand decks, same set-up, measured against vbe times the DC ratio of each corner: 0.6077 at slow_cold, 0.6094 at tt, 0.6124 at fast_hot). With 12 and 7 pF, vdiv entered its band 0.0, -6.9 and +0.6 us after vbe at slow_cold, tt and fast_hot, landing at -0.88% at slow_cold. With 8 and 4.5 pF the delays were 6.2, -7.3 and 1.2 us. The landing moves by about 1% for 0.2 pF on vdiv, and after it the error decays only with the divider's own time constant, about 110 us at slow_cold with the capacitors. With 8 pF, 4.7 pF to vss (+4%) or a pair input 36u wide (+20%) left vdiv outside its band at slow_cold at the end of the 250 us record; 4.3 pF or a 24u input device landed within 0.3%. The window is narrower than the spread of the pair's extracted gate capacitance and of the wiring, so the capacitors would be tuned to one netlist, and they cost some 8,000 um2 of MIM.

## Outcome

None was adopted. A precharge that tracks the divider must be as accurate as the divider to within a fraction of 1% and must charge its own capacitance faster, and the runs show that the lv PMOS divider gives neither at a shorter length or a larger width; a capacitive divider lands within 1% only for one value of the load it drives. The 30 us row needs more divider current at slow_cold, which moves the zero-TC voltage and its drift, so it is left to the drawn front end with these figures, and the pending row divider_startup stays.
