# Trim comparator enable and disable notes

These notes cover how the trim comparator joins and leaves VREF. All figures come from the schematic.

## How inp joins the pair

The gate of the inp pair device (net gp) is reached through a small hv NMOS switch (MSC, 0.5u/0.5u). While the switch is open, a second switch (MSH) holds gp on inn, which the tester drives through 1 kohm. Both pair gates then sit near VTRIM while the tail charges, and VREF sees only the junction of MSC.

A latch at DVDD closes MSC on the first rising clk edge after en rises and opens it as soon as en falls. The search raises en, sends its first clock 10 us later and uses its first decision at the falling edge 25 us after en, so the tail has 10 us to settle before inp joins and inp has 15 us to recover before a decision counts. You must keep clk low while en rises, because a high clk closes the switch at once.

The level shifter for the latch drives MSC and MSH from its two sides. The side that falls is pulled down by a strong NMOS, and the side that rises waits for it, so the switches break before they make and VREF is never tied to VTRIM. MSH opens 2 ns (fast_hot) to 5 ns (slow_cold) before MSC closes.

The tail has no pull-down. When en falls, MSC opens about 7 ns later at slow_cold, the tail current switch turns off 12 ns after that, and the tail then decays through the pair over microseconds with gp already on inn.

## Enable and disable kicked VREF

With the pair gate wired straight to inp, cmp_enable at tt showed inp pushed up by 132 mV when en rose, still 130 mV high 5 us later, and pulled to -0.30 V when en fell, still 15.9 mV low 5 us later. The tail and the pair wells swing between vss and about 1.2 V, and the gate capacitance of the 1500 um2 device couples that swing into a node held only by a few uS. The switch and the latch above are the fix.

| Figure (cmp_enable) | tt | slow_cold | fast_hot |
|---|---|---|---|
| enable_kick_mv | 0.000 | 0.000 | 0.000 |
| enable_residue_mv | 0.000 | 0.000 | 0.000 |
| disable_kick_mv | 1.50 | 1.00 | 1.83 |
| disable_residue_mv | 0.000 | 0.000 | 0.000 |
| connect_kick_mv (inp 5 mV above inn) | 3.52 | 3.52 | 3.46 |
| strobe_error_mv, first strobe | 0.155 | 0.103 | 0.295 |
| strobe_error_mv, later strobes | 0.012 or less | 0.008 or less | 0.023 or less |
| cmp_errors | 0 | 0 | 0 |

The disable kick is the channel charge and gate overlap of MSC, and it has decayed fully by the residue point 5 us later. The connect kick is the charge shared between VREF and the pair gate, which starts at VTRIM. It is proportional to VREF minus VTRIM and always pulls VREF toward VTRIM, so it can shrink the difference that the comparator sees but never change its sign.

While MSC is closed the pair loads inp with about 2 pF. A 1 mV step on the 300 kohm source settled with a time constant of about 0.8 us at tt and at fast_hot, so the stage that drives VREF must stay stable with this load during the search.

## Open point: the sink reference settles slowly after enable

At fast_hot the first strobe, 5 us after inp joins, still sees inp 0.29 mV below its source. With inp and inn equal the error is 0.28 mV, so charge sharing is not the cause. The sink reference node nref carries 1680 um2 of gate, fed with 200 nA through a 4u/100u diode, and it rises for about 30 us after en (0.715 V at the first clock, 0.810 V settled). The preamp outputs follow it down by about 150 mV, the tail moves with them through the output conductance of the pair, and the tail couples into inp through the gate capacitance.

A 4-unit reference made the error larger (0.37 mV), because nref then moved faster during the 5 us before the strobe. The first strobe is the settling decision of the search, which is discarded, and the first decision that counts sees 0.023 mV at fast_hot. The fix still needed is a sink reference that settles before the first clock.

## Open point: shifters without DVDD

The en and connect level shifters are cross-coupled latches. With VDD up and DVDD absent both of their inputs are low, so their state is not defined, and the comparator can power up with inp joined to the pair. No bench covers this case yet.
