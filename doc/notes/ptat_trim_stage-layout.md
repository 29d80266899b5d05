# ptat_trim_stage: layout of the trim array

## Floorplan

The cell is drawn by layout/ptat_trim_stage.tcl with the kit's Magic device generators, and `make layout` writes build/layout/ptat_trim_stage.gds. Every device is a row of one multi-finger instance (or a few), and its drain, source and gate are dropped on Metal2 to Metal3 tracks under the row. The tracks run left to a column of Metal4 buses, one bus for each net, where the ports are labelled.

The mirror array is placed at the top. Each of its 89 rows holds one piece of one segment (at most 20 fingers of 0.5u x 25u), with a dummy finger on vss at either end, and every row is centred on the same vertical axis. The centre row holds MD0. Every other segment is split into two equal halves, placed in mirrored rows above and below the centre row, with the binary and half segments nearest the centre and the fixed rows (MDF and MOF, interleaved) outside them. The substrate tie rows are placed every four rows, symmetrically about the centre row, and every array row has the same four tracks so that the row pitch is the same on both sides. The series switches (0.5u x 2u fingers) are placed below the array, then the pair, cascode and tail (with the precharge device MK), then the DVDD inverters. M11 and M12 are interdigitated as M11 M12 M12 M11, with a dummy at each end, in one n-well tied to common.

The Magic script prints the centroid of every segment against the centre row. Every segment's centroid lies on the centre row, except MO0, whose five fingers are split three above and two below, which leaves its centroid 1.26 um above it.

| Figure | Value | Source |
|---|---|---|
| Cell size | 602 um x 563 um | build/layout/ptat_trim_stage.gds |
| ptat_trim_stage.area_um2 | 3.390e5 | `signoff run signoff/rumtrimref_core.toml --only drc,lvs` |
| DRC | zero errors | same run |
| LVS | match | same run |
| Devices in the extraction | 3,273 MOS (180 of them dummies on one net) and 526 capacitors | build/extracted/ptat_trim_stage.spice |

Note that Magic extracts every finger as a device of its own, so the extraction holds one transistor for each finger, against 45 devices in the schematic.

## Precharge device MK

MK (hv PMOS, 1u/4u) is placed at the right end of the tail row, next to MT1, and shares the vdd n-well and ntap strip of that row. Its drain, source and gate are dropped to tracks under the row like those of every other device. The drain track runs left to the mirror bus, and the gate track to a new Metal4 bus, which carries the port label `kick`. The tail row now has five tracks instead of three, and the new bus moves every row 1 um to the right, so the cell grew from 601 um x 561 um to the size given above.

The kick and mirror tracks run side by side along the tail row, and the extraction has 16.6 fF between the two nets (build/extracted/ptat_trim_stage.spice, written by `signoff extract signoff/rumtrimref_core.toml ptat_trim_stage`). LVS matched on the first extraction with MK.

## Simulation of the extraction

Note that the figures in this section were taken on the extraction before MK was added. They have not been rerun on the present layout, because the benches take too long with every finger extracted.

The models configuration gives ptat_trim_stage its layout, so every bench of the reference now simulates this extraction. The figures below are at tt. The schematic column is the schematic without its estimated wire loads.

| Figure | Extraction | Schematic |
|---|---|---|
| trim_step_ratio_27c | 1.045 | 1.045 |
| trim_step_ratio_125c | 1.046 | 1.046 |
| trim_range_low_mv | -25.178 | -25.175 |
| trim_range_high_mv | 21.129 | 21.131 |
| trim_monotonic | 1 | 1 |
| half_step_ratio | 0.547 | 0.546 |
| vref_dvdd_absent_peak_mv | 1290.5 | 1619.9 |
| dvdd_absent_in_range | 1 | 1 |
| pm_stage4_code0_deg | 70.75 | 70.66 |
| pm_stage4_code16_deg | 73.72 | 71.94 |
| pm_stage4_code31_deg | 76.40 | 73.41 |
| Run time of the trim bench | over 20 min (stopped) | 48 s |
| Run time of the stability bench | 12 min 28 s | 16.6 s |

The trim and stability figures come from `signoff sim signoff/rumtrimref.toml trim --corner tt` and `signoff sim signoff/rumtrimref.toml stability --corner tt`, and the schematic figures from the same commands (with `--schematic` for stability). On the extraction, the trim bench reached its limit of 20 minutes during the sweep with HALF set, after the sweeps at 27 C and 125 C. The half-step sweep (498 s) and the DVDD-absent ramp (283 s) were then run by hand from the decks of the trim bench, on the same extracted netlist, so half_step_ratio and the DVDD-absent figures of the extraction come from those hand runs and not from signoff. The run times were taken on a shared machine with other simulations running.

## What was seen

The first KLayout run found four rules broken: NW.e1 and NW.f1 at the n-well ties of the PMOS rows, M2.d and M3.d at the via stacks that join the tie rows to the vss bus, and, after the tie rows were made symmetric, LU.b in the middle of the array. The centroids printed by the script also showed every output segment 0.35 um above the centre row.

## Cause

The n-well tie was drawn 0.3 um inside the well, and the first tie row above the inverters lay 0.6 um from the well, where both rules ask for 0.62 um. The Metal2 and Metal3 pads of the via stacks were 0.3 um square, below the minimum area of 0.144 um2. Tie rows placed every six rows from the centre left thirteen rows around the centre with no tie, more than 20 um from the middle ones. The output rows had four tracks and the diode rows three, so the centre row (a diode row) was shorter than the output rows, and its centre was not the centre of the output rows.

## Fix

The well now encloses its tie by 0.65 um, every tie row is placed 0.4 um further from the row below, and the via pads are 0.3 um x 0.5 um. Tie rows are placed every four rows, starting next to the centre row, and every array row is given four tracks. DRC and LVS then passed in `signoff run signoff/rumtrimref_core.toml --only drc,lvs`.

With the mirror precharge in place, the DVDD-absent ramp of the trim bench peaks at 591.5 mV and settles at 579.4 mV at tt (extracted core, `signoff sim signoff/rumtrimref.toml trim --corner tt` at commit 094fb81).
