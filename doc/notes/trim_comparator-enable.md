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
| enable_kick_mv | 0.001 | 0.000 | 0.001 |
| enable_residue_mv | 0.000 | 0.000 | 0.000 |
| disable_kick_mv | 1.52 | 1.01 | 1.84 |
| disable_residue_mv | 0.000 | 0.000 | 0.000 |
| connect_kick_mv (inp 5 mV above inn) | 3.44 | 3.45 | 3.46 |
| strobe_error_mv, first strobe | 0.162 | 0.107 | 0.308 |
| strobe_error_mv, later strobes | 0.012 or less | 0.008 or less | 0.024 or less |
| cmp_errors | 0 | 0 | 0 |

The disable kick is the channel charge and gate overlap of MSC, and it has decayed fully by the residue point 5 us later. The connect kick is the charge shared between VREF and the pair gate, which starts at VTRIM. It is proportional to VREF minus VTRIM and always pulls VREF toward VTRIM, so it can shrink the difference that the comparator sees but never change its sign.

While MSC is closed the pair loads inp with about 2 pF. A 1 mV step on the 300 kohm source settled with a time constant of about 0.8 us at tt and at fast_hot, so the stage that drives VREF must stay stable with this load during the search.

## Open point: the first strobe at fast_hot

At fast_hot the first strobe, 5 us after inp joins, still sees inp 0.29 mV below its source (0.31 mV with the keepers of the next section). With inp and inn equal the error is 0.28 mV, so charge sharing is not the cause. The sink reference node nref carries 1680 um2 of gate, fed with 200 nA through a 4u/100u diode, and it rises for about 30 us after en (0.715 V at the first clock, 0.810 V settled). The preamp outputs follow it down by about 150 mV, the tail moves with them through the output conductance of the pair, and the tail couples into inp through the gate capacitance.

A 4-unit reference made the error larger (0.37 mV), because nref then moved faster during the 5 us before the strobe. The first strobe is the settling decision of the search, which is discarded, and the first decision that counts sees 0.023 mV at fast_hot. The fix still needed is a sink reference that settles before the first clock.

Two boosts were tried at fast_hot, both with a boost diode at the density of MNR that left nref when inp joined. Six extra units from pbias, steered into vss after the first clock, settled nref to within 16 mV by the first clock, but the first strobe error rose to 0.70 mV. Turning those units on at en pulled the bench's pbias 31 mV low instead of 18 mV, and its recovery during the first strobe moved the tail current. Steering the latch tail into nref until the first clock, with no extra load on pbias, brought nref to within 4 mV of its final value, yet the first strobe error only fell from 0.41 mV to 0.38 mV, both with the first keepers in place. So nref is not the main cause. The bias node's recovery after en and the latch tail starting at the first clock remain as candidates, and neither boost was kept.

## Shifters without DVDD

With VDD up and DVDD absent, the en and connect level shifters had both inputs low and no defined state. The operating point of the whole reference put both conn_h and connb_h at VDD, so MSC and MSH tied inp to inn and VREF sat at about 4 mV. cmp_dvdd_absent at tt showed the same, inp 4.9 mV from its source at the operating point and 4.7 mV after a 10 us VDD ramp, with 11 uA from vdd at the operating point because the hold latch sat at its metastable point.

Each shifter now has a default. A 25 nA keeper from pbias (MPKE) pulls enb_h high, and MNKE then holds en_h low, so the tail, the sink reference and the latch tail are off. The connect shifter takes its default from the en shifter. MPKS, gated by en_h, holds connb_h high, and MNKS, gated by enb_h, holds conn_h low, so MSC is open whenever the comparator is off, whatever the shifters held before DVDD went away. MNQR clears the hold latch while enb_h is high, which gives the operating point one solution.

The keepers draw nothing while en is low. While en is high MPKE sinks its 25 nA through MNLE1, and MPKS and MNKS are off. MNKS also opens MSC when en falls, together with MNLS2.

A first version gated a second pbias keeper on connb_h. It switched at the first clock, and the charge it put on pbias raised the first strobe error in cmp_enable at fast_hot from 0.29 mV to 0.41 mV. The keepers on the connect shifter are therefore driven from en_h and enb_h, and only MPKE switches on pbias, at en.

| Figure (cmp_dvdd_absent) | tt | slow_cold | fast_hot |
|---|---|---|---|
| dvdd_absent_op_inp_mv | 0.000 | 0.000 | 0.000 |
| dvdd_absent_op_idd_na | 0.002 | 0.000 | 1.66 |
| dvdd_absent_inp_mv | 0.000 | 0.000 | 0.000 |
| dvdd_absent_idd_na | 0.014 | 0.001 | 1.50 |
| dvdd_lost_inp_mv | 0.000 | 0.000 | 0.000 |
| dvdd_lost_idd_na | 0.002 | 0.001 | 1.43 |

The dvdd_lost case connects inp with DVDD up and then removes DVDD, en and clk together. The keeper from pbias needs the bias to be up, so in the whole reference the default holds once isq_bias conducts.
