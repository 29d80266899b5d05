# isq_bias: supply steps, droops and brown-outs

## What was seen

The start-up helpers of isq_bias fired or lagged on supply events inside the supply range (design review S1 to S3). CKICK and CREL sat on vss, so kick lagged a fast rise of VDD and the mirror precharge fired again: a step from 2.2 to 3.6 V in 1 us took VREF to -59.5% at tt. A dip to 0.8 V left the bias running, so nothing was reset, and CF1 dragged pbias below its diode: VREF peaked at 127% at fast_hot and 2.2 V. After a fast fall the filter kept about 12 mV of pbias error for hundreds of microseconds.

## Design

Four changes in isq_bias, and none outside it:

- CKICK now sits between vdd and kick, so kick follows a supply step and MK stays off. It is still reset to vss by st at power-up, and the kick leg then charges it through the same swing as before.
- CREL stays on vss. A fast rise leaves release behind vdd, so the filter bypass closes and pbias restarts from pbias_diode. A fast fall is caught by a one-shot: hold follows vdd through a 0.3u/200u PMOS (about 15 Mohm) and 0.5 pF, and MPFD, whose well sits on hold, conducts when vdd falls more than a threshold below it. The pulse on fall resets release through MNRF. Falls slower than about 5 mV/us never fire.
- A supply-low detector resets kick and release while VDD is below the stages' headroom. A unit leg feeds a replica of the last stage's M12 at its current density (10u/13u in its own well) over an hv NMOS diode near its zero-TC current density (0.5u/20u, 0.90 to 0.92 V at the unit current over the three corners), which stands in for VREF. MNVM copies the replica's current against half a unit on supply_low. An eighth of a unit, steered into supply_low while it is high and into vss otherwise, gives the hysteresis.
- The bias lines follow vdd through an edge. The routes between cells put about 2% of pbias's capacitance on vss, and a 1.4 V edge turned that into some 30 mV of tail drive. CPD (15 pF) holds pbias_diode to vdd and CPC (2.4 pF) holds pcas. The output diode carries 8 units instead of 4 and the kick leg 2 instead of 1, so that power-up keeps its pace with the added capacitance.

The top netlist now carries an estimated load on each route between cells: 100 fF on pbias and pcas, 80 fF on kick, 20 fF on vbe and vdiv, 60 fF on VREF. isq_bias's own wire loads on pbias and pcas fell from 50 to 5 fF, since the routes now carry the rest.

## Attempts

Every figure below is from the schematics of isq_bias, ctat_junction, vdiv and trim_comparator with the two stages extracted, by `signoff sim signoff/rumtrimref.toml BENCH --corner CORNER` unless it says a hand deck.

| Step | What was tried | Figure | Result |
|---|---|---|---|
| 1 | CKICK on vdd, one-shot, detector with a 4u/8u NMOS stand-in | trips 1.28/1.48 V (tt), 1.45/1.66 V (slow_cold), 1.01/1.23 V (fast_hot), slow ramp, hand deck | the stand-in falls 0.2 V from cold to hot, fast_hot tripped below the stages' headroom |
| 2 | stand-in 0.5u/20u | trips 1.55/1.72 (tt), 1.67/1.84 (slow_cold), 1.38/1.56 V (fast_hot), detector bench | kept |
| 3 | no step capacitors, route loads added | line step peak 5.65% at tt (hand deck), 5.61% at slow_cold before the route loads | over 5% |
| 4 | CPD 15 pF and CPC 2.4 pF | line step peak 4.09% at slow_cold; start-up 123.0 us at slow_cold, 3.6 V | start-up over 100 us |
| 5 | output diode of 8 units | start-up 107.5 us at slow_cold, 3.6 V | over 100 us: CPD keeps pbias_diode from overshooting at power-up, which had made the one-unit kick leg fast |
| 6 | kick leg of 3 units | start-up 67.2 to 73.7 us at slow_cold; start-up peak 106.9% at tt, 108.8% at fast_hot | peaks close to 110% |
| 7 | kick leg of 2 units | start-up 63.6 to 79.5 us at slow_cold, peaks at most 104.5% at the three corners | kept |
| 8 | quarter unit switched into supply_low by an inverter | 5 of 60 detector mismatch runs stopped with timestep too small at the switch-over; the plain operating point at fast_hot, 125 C, 2.2 V fell back to the transient one and to the zero state | replaced by the steering pair and an eighth of a unit |
| 9 | strong resets (2u/1u) on kick and release, 10 fF on supply_low | brown-out runs at tt, 2.2 V and slow_cold, 3.6 V stopped with timestep too small at the detector's release | 0.1 pF on supply_low, resets 0.5u/4u |
| 10 | resets 0.5u/4u, the design kept | the start-up bench's dip to 0.5 V peaks at 119.02% at tt and 2.2 V, 116.66% at fast_hot and 2.2 V and 114.62% at fast_hot and 3.6 V (code 0), 102.07 to 104.92% at slow_cold and at tt and 3.6 V (CI run at commit 0ced595) | open: the bias almost stops at 0.5 V and restarts over some 70 us, the half unit leg carries nothing meanwhile, so supply_low never rises and kick rides up with VDD on CKICK |
| 11 | resets of 2u/1u | 119.02% at tt and 2.2 V, unchanged (startup bench) | dropped |
| 12 | a stack of three 0.3u/200u PMOS from vdd on supply_low, as on st | 104.4% after the 0.5 V dip at tt (hand deck), but the stack outpulled the replica at 3.6 V: the filter bypass never opened at tt and slow_cold, 3.6 V (startup bench) | dropped |
| 13 | a stack of eight, with resets of 2u/1u and then of 0.5u/4u | the detector bench stopped with timestep too small at the switch-over, at slow_cold and in 12 of 20 mismatch samples at tt | dropped |
| 14 | a deep-dip reset powered from hold: an inverter (MPDP 0.3u/4u from hold, two 1u/1u NMOS to vss, gates on vdd) raises deep while vdd is below about a threshold and hold still keeps the pre-dip supply; deep empties vn (MNDV) and lifts pbias_diode to vdd (MNDD) | start-up bench's dip to 0.5 V: 103.33% at tt and 2.2 V, 106.37% at fast_hot and 2.2 V, 105.25% at fast_hot and 3.6 V, 108.68% at tt and 3.6 V (code 31), 100% at slow_cold; every event row met at the three corners (line_events, brownout, detector, start-up benches) | kept |
| 15 | the same with no wire load on deep and dd | the brown-out run at tt and 2.2 V stopped with timestep too small on the return from the 1.2 V dip, and the detector run at fast_hot just after its rising trip, although deep stayed at 0 V throughout (hand deck); with 5 fF on deep and 2 fF on dd both ran | wire loads kept, see below |

The plain operating point at slow_cold fails Newton with the detector in place and falls back to the transient one, which stopped at 500 us, before the filter bypass opens at 3.6 V (604.5 us there). The event benches then found the bypass closed at time zero and refused to run. The transient fallback now runs for 1 ms, in the configuration and in the command benches alike, and the event benches set nodesets on supply_low, release, the bypass lines, kick and st at their settled levels. The longer fallback doubles the cost of every fallback: the CI run at commit 0ced595 took 307 CPU-minutes, with 119 fallbacks in the search, drift, model, stability and trim benches. The same nodesets in every deck of the whole reference, with the fallback back at 500 us, were tried once in CI and dropped: the model bench at slow_cold ran past its 20 minutes, and the brown-out run at fast_hot and 2.2 V stopped with timestep too small at the first dip.

The divider's own start-up (design review Z2) was tried on the way and is in the note on the divider's start-up attempts.

## The dip to 0.5 V

The start-up bench's dip to 0.5 V, at 800 us and after the bypass has opened, peaked at 119.02% of final at tt and 2.2 V, 116.66% at fast_hot and 2.2 V and 114.62% at fast_hot and 3.6 V (code 0, CI run at commit 0ced595). At 0.5 V the bias core nearly stopped but vn kept its charge, so MNK held st low, neither st nor the detector reset kick, and CPD held the mirrors' drive on pbias_diode through the dip. The core restarted with its old drive while the stage mirrors were discharged.

The reset that now acts there takes its supply from hold, the node of the fall one-shot, which keeps the supply from before the dip for a few microseconds (15 Mohm and 0.5 pF). An inverter powered from hold compares vdd against an NMOS threshold: while vdd is in the range its two NMOS outpull MPDP some 40 times, even just after a fall from 3.6 to 2.2 V, and deep stays at 0 V; once vdd falls below about 0.7 V, deep follows hold. deep empties vn, so MNK lets st rise on the return and the start-up runs as at power-up, with kick held low and the stages precharged, and it lifts pbias_diode to vdd, so CPD no longer holds the mirrors' drive. At power-up hold trails vdd, so MPDP stays off, and on slow falls hold follows vdd, so nothing fires. The dips to 0.8 V and above do not reach the threshold and are handled, as before, by the detector.

After the change the dip peaks at 103.33% at tt and 2.2 V, 106.37% at fast_hot and 2.2 V, 105.25% at fast_hot and 3.6 V and 108.68% at tt and 3.6 V (code 31), and at 100% at slow_cold, where the return is slower than the precharge (hand runs on the schematics, start-up bench at each corner and supply). At tt and 3.6 V the dip's peak stays above the power-up peak (102.5%): the core restarts at about 1.5 V on the return, st falls early and kick rides up the rest of the return on CKICK, so the precharge is shorter than at power-up.

The brown-out and detector benches are numerically fragile at the detector's switch-over: adding the five devices, with deep at 0 V throughout, was enough to stop one brown-out run and one detector run with timestep too small there, and one of twenty detector mismatch samples at md. Wire loads on deep (5 fF) and dd (2 fF) and a largest step of 0.5 us in both benches let every run finish.
