# rumtrimref: output noise

## Design

pbias, the gate line of every stage tail and junction leg, now leaves isq_bias through a first-order low-pass filter. The output diode (MPOS, MPOC) drives an inner node, pbias_diode. A long triode PMOS (MPF, 0.3u/100u, gate on vss) connects pbias_diode to the pbias port, and a 7 pF MIM capacitor (CF1) holds the port against vdd. MPF has about 4.4 Mohm at tt and 3.3 V and about 11 Mohm at 2.2 V, so the corner of the filter, with the 8 pF of tail gates, lies near 2.4 kHz at tt. MPF and the bypass switches sit in an n-well on pbias_diode, so no junction on pbias is reverse biased. The ports of isq_bias are unchanged, and pcas, pbias_cmp and pcas_cmp are not filtered.

The filter would hold the tails off at power-up, so a bypass (MPFB and MNFB) shorts it while the bias starts. A line of its own, release, times the bypass. It is reset by st like kick, and a quarter unit leg charges a 2.4 pF MIM capacitor (CREL) from it. A current-starved inverter (MPB1, MNB1) turns release into bypass, and a second inverter with a 1.5 nA pull-up (MPBL, MPB2, MNB2) drives bypass_gate. The bypass therefore opens well after kick, at 213 us at 2.2 V and 365 us at 3.6 V at tt, and 168 to 573 us over the three corners (gate of the bypass at 90% of VDD, startup bench, CI run at commit 2735ddb), and it opens slowly. Because the threshold of MPB1 is taken from vdd, the bypass closes again when vdd returns from a dip. The NMOS half, MNFB, empties the filter during the dip.

Note that only pbias needs the filter. An AC run with a source in series with each line at tt gave 0.44 V/V from pbias to VREF (rising to 1.15 V/V near 60 kHz) and 3.3e-4 V/V from pcas, because the tails are cascoded.

## Where the noise came from

The per-device runs are plain decks made from the noise bench's own deck (`signoff sim signoff/rumtrimref.toml noise --corner tt`), run with `noise v(VREF) vvdd dec 20 10 100k 1` and `print all` on the integrated plot, with the kit's .spiceinit and `set num_threads=1`. Each generator's integrated output noise was summed in squares by block. In every run of this note, isq_bias, ctat_junction, vdiv and trim_comparator come from their schematics and the two drawn stages from their extraction.

| Block | Before, tt | After, tt |
|---|---|---|
| isq_bias | 152.9 uV | 37.0 uV (of which MPF 9.6 uV) |
| vdiv | 39.9 uV | 39.9 uV |
| ptat_trim_stage | 39.6 uV | 39.6 uV |
| ptat_stage 1, 2, 3 | 35.6, 33.0, 33.1 uV | 35.6, 33.0, 33.1 uV |
| ctat_junction | 1.7 uV | 1.4 uV |
| Total | 173.2 uV | 89.4 uV |

Before the filter, the bias noise was white at about 480 nV/rtHz from 1 kHz to 60 kHz, with flicker below. Its largest parts were MN3 (70.5 uV), MN5 (66.7 uV), MPDS (65.6 uV), MN4 (62.4 uV), MN2 (49.4 uV) and MNO (40.0 uV), mostly channel thermal and induced gate noise.

## Attempts

Every noise figure below comes from `signoff sim signoff/rumtrimref.toml noise --corner CORNER -j 2`.

| Attempt | Noise tt | Noise slow_cold | Noise fast_hot | Result |
|---|---|---|---|---|
| Before | 173.2 uV | 209.9 uV | 174.7 uV | |
| Ideal RC on pbias, any corner frequency (per-device study) | 81.5 uV | not run | not run | the floor with no bias noise at all |
| 1. Stack of eight 0.3u/200u PMOS (70 Mohm), 22 pF, bypass on kick | 82.7 uV | not run | not run | start-up failed |
| 2. As 1 with 7 pF, a release line, precharged stack nodes | 83.4 uV | 97.3 uV | 84.7 uV | trim codes moved, dropped |
| 3. One 0.3u/80u PMOS (3.5 Mohm), 14.7 pF | 87.8 uV | 99.4 uV | 89.9 uV | start-up 88 us at slow_cold, dropped |
| 4. One 0.3u/100u PMOS (4.4 Mohm), 7 pF | 89.4 uV | 100.3 uV | 91.4 uV | kept |

In attempt 1 the bypass opened as kick rose, while the stages were still starting. pbias then kept its error (up to 30 mV) for about a millisecond, and VREF stayed outside the 1% band to the end of the start-up record at tt. The 22 pF also delayed kick by some 12 us, because MNO had to charge it during the ramp.

Attempt 2 fixed start-up with the separate release line, and met every start-up row at the three corners. Three faults were found and mended on the way, and each remedy is kept in the final circuit where it still applies:

- The inner nodes of the stack charged through devices near their threshold and pulled pbias 18 mV low for hundreds of microseconds, so every stack node got its own precharge switch.
- A bypass threshold taken from pbias_diode missed the return from a dip at 2.2 V. VREF then ended 2% low, so the threshold is now taken from vdd.
- With the PMOS switch alone, pbias kept -0.36 V through a dip and VREF peaked at 108% after it (tt, 2.2 V), so MNFB was added.

A stack node also went to -4 V at fast_hot during the ramp, and ngspice stopped with "timestep too small". A 150 fF MIM capacitor on every stack node cured that.

Attempt 2 was dropped after the search bench. It found code 13 at tt and 8 at slow_cold, against 15 and 11 before, with VREF before the trim 2.7 and 3.7 mV high. The operating point of that bench is the transient fallback, and it held pbias 6.3 mV below pbias_diode as a true DC state, since a 2 ms transient from it did not move. With `.option gmin=1e-15` the error fell to 12 uV, so the cause is ngspice's gmin, which draws about 70 pA from pbias at 3.3 V. Across 70 Mohm that is 6 mV. If you change MPF, keep it near 4 Mohm, where the same current gives about 0.3 mV on pbias and 0.14 mV on VREF. Note that the trim codes follow this artefact, so the drift rows would have been judged at the wrong code.

Attempt 3 doubled the capacitor to win back 1.6 uV. It slowed start-up to 88 us at slow_cold and 3.6 V, against 71 us before, so it was dropped.

## Rows checked on attempt 4

Each row was run with `signoff sim signoff/rumtrimref.toml BENCH --corner CORNER -j 2` on this design and on the design before the filter. Start-up covers 2.2 and 3.6 V and codes 0 and 31.

| Row | Limit | Before | After |
|---|---|---|---|
| Start-up, tt | at most 100 us | 35.9 to 47.9 us | 44.1 to 51.4 us |
| Start-up, slow_cold | at most 100 us | 65.8 to 71.2 us | 63.4 to 70.7 us |
| Start-up, fast_hot | at most 100 us | 36.4 to 39.4 us | 47.1 to 47.9 us |
| VREF peak during the ramp, three corners | at most 110% | 100.1 to 106.0% | 101.1 to 103.3% |
| VREF peak after a dip to 0.5 V, tt and slow_cold | at most 110% | 103.2 to 104.6% | 103.5 to 104.5% |
| VREF peak after a dip to 0.5 V, fast_hot | at most 110% | 103.2 to 104.6% | 103.3 to 106.8% |
| Final value within the trim range, three corners | met | met | met |
| Search, nominal sample, tt, slow_cold, fast_hot | within 0.6% | -0.033, -0.118, -0.164% | -0.008, -0.087, -0.164% |
| Code found, tt, slow_cold, fast_hot | | 15, 11, 20 | 15, 11, 20 |
| VREF step at CMP_EN, three corners | at most 1% | 0.37 to 0.48% | 0.37 to 0.48% |
| VREF step at DONE, three corners | at most 1% | 0.14 to 0.25% | 0.14 to 0.25% |
| Drift after the search, nominal sample, tt | at most 75 ppm/C | 20.4 ppm/C (README, CI run at cc80450) | 20.43 ppm/C at code 15 |
| Phase margin, tt | at least 45 deg | 62.46 deg | 62.46 deg |
| Zero-TC target offset, tt | within 1 mV | 0.094 mV | 0.095 mV |
| Supply current, tt | at most 8 uA | 5.75 uA | 5.76 uA |
| Line sensitivity, tt | at most 0.2 %/V | 0.0136 %/V | 0.0136 %/V |

The operating points of the start-up bench (VREF at codes 0 and 31) agree with those before the filter to within 0.01 mV at every corner, since the filter carries no DC current outside the simulator's gmin. The peak after a dip at fast_hot and 2.2 V rose from 104.6% to 106.8%. There the bypass has already opened before the dip, so the filter keeps part of its charge through it. Start-up is up to 8 us slower at tt and 11 us slower at fast_hot than before, because MNO charges CF1 during the ramp.

The drift row after the filter comes from `signoff sim signoff/rumtrimref.toml drift --corner tt --samples 0`, and its figure before is the README's. These were not run on attempt 4: the drift bench at slow_cold and fast_hot and with its 20 mismatch samples, the search bench with mismatch, the trim, model, stage and comparator benches, and stability, zero-TC, supply current and line at slow_cold and fast_hot.

## Why 60 uVrms is out of reach

The specification's stretch row asks for at most 60 uVrms. With the bias noise removed entirely, the ideal RC study still gives 81.5 uV at tt. That floor is the divider (39.9 uV) and the devices of the four pairs (33 to 40 uV each), which are mostly white channel noise up to the stage bandwidth near 60 kHz. It is set by the currents of the divider and the pairs, and a filter in isq_bias cannot reach it. An output filter on VREF must not slow the search, which gives VREF one and a half clock periods (15 us) to settle on each trial code, and it would need a change to the top netlist and the drawn trim stage, so none was tried. The best figure is therefore 89.4 uV at tt, 100.3 uV at slow_cold and 91.4 uV at fast_hot.

## Simulator gmin on the filtered line

After the filter was merged, the model bench at tt stopped with "VREF 0.580715 V from the plain operating point, 0.580538 V in the temperature sweep", because its guard against a false operating state allows 100 uV. In the plain operating point pbias sat 0.30 mV below pbias_diode, while the temperature sweep held them within 1 uV at 27 C. With `.option gmin=1e-15` the plain operating point gave 0.580538 V, with pbias within 9 uV of pbias_diode (hand runs of the bench's own decks at tt). The filter carries no DC current on silicon, so the error is the simulator's conductance across the filter's junctions.

The configuration of the whole reference first set gmin=1e-15 with its other simulator options. The start-up bench still met every row at the three corners, and the model bench at tt gave 100% yield, 0.19 mV agreement and 87.5 uVrms of model noise against 89.4 uVrms on the transistors (`signoff sim signoff/rumtrimref.toml startup` and `model`, extracted core). In the CI run at commit 4b55f5e, however, the model bench at slow_cold ran past its 20 minutes. At -40 C nearly every altered operating point of its mismatch run failed Newton and fell back to the transient operating point, because gmin no longer held the nodes of the powered-down comparator and the open trim switches. The deck of that run took 110 s with the default gmin.

The configuration now sets gmin=1e-13. The plain operating point at tt then gives 0.580555 V, 17 uV from the sweep, with pbias 23 uV below pbias_diode, and the -40 C mismatch deck of slow_cold ran in 86 s with one transient fallback, the first (hand runs of the bench's own decks).

The search bench at slow_cold and fast_hot (nominal draw, gmin=1e-15) found codes 11 and 20 as before, with -0.116 and -0.164% after the search. The VREF step at CMP_EN rose to 0.66% at slow_cold, from 0.48%, against the limit of 1% (`signoff sim signoff/rumtrimref.toml search --samples 0`).

## Open: a dip to 0.8 V

The brown-out row dips VDD to 0.5 V, where the bias stops, so kick and release are both reset and the return looks like a first start-up. A dip to 0.8 V at 800 us, after the bypass has opened, is worse with the filter than without it. VREF peaks at 127.0% of final at fast_hot and 2.2 V (code 0), 121.2% at fast_hot and 3.6 V, 115.9% at tt and 2.2 V and 106.7% at slow_cold and 2.2 V, against 111.0% at fast_hot before the filter (extracted core, `signoff sim signoff/rumtrimref.toml startup --corner fast_hot,tt,slow_cold --at dip_level=0.8` at commit 2735ddb).

In the fast_hot record at 2.2 V the gate of the bypass stays near 0.9 V through the dip, so the filter stays in while VDD is at 0.8 V. VREF reaches 680 mV at 827 us, during the return ramp, and the bypass closes only at about 830 us, once VDD is back. A fix must close the bypass, and repeat the mirror precharge, as soon as VDD falls, not when it returns. That needs a supply-dip detector in isq_bias and has not been made, so the case stays on the pending list.
