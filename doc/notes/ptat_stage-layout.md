# ptat_stage: first layout

## What was seen

The first GDS written by the layout script failed the kit's M2.b rule (Metal2 space 0.21 um) at 14 places, all along the gate contacts of the tail MT1 and the cascode MT2 (`signoff run signoff/rumtrimref_core.toml --only drc,lvs`). LVS already matched.

Once the models configuration simulated the extracted ptat_stage, the stage bench stopped with `no such device or model name n.xstage.xm11.nsg13_hv_pmos` (`signoff sim signoff/rumtrimref.toml stage --corner tt`).

## Cause

With conn_gates set, the kit's Magic generator joins the gate contacts of all fingers into one bar. With gate vias left on, it draws that bar on Metal2 as well, 0.105 um from the Metal2 of every source and drain column below it.

Magic numbers the devices of an extraction afresh (X0, X1 and so on), so the schematic names that the stage bench probed do not exist in the extracted netlist.

## Fix

MT1 and MT2 are generated with viagate 0, so their joined gate bar is on Metal1 only, which the deck accepts. DRC is now clean and LVS matches.

The stage bench copies the terminal voltages of M11, M12, MD1 and MT2 onto replica devices of the same size, and reads the saturation margins from them. The replicas draw no current from the stage. On the schematic at tt they give the same figures as the direct probes did (margin_m11_vin200_mv 208.35, margin_m12_mv 577.17, margin_diode_mv 467.5, from `signoff sim signoff/rumtrimref.toml stage --corner tt --schematic` with either deck). The bench no longer prints m11_source_area_um2, because a replica has no drawn junctions.

## Precharge device MK

MK (hv PMOS, 1u/4u) is placed at the right end of the tail row, 3 um from the cascode MT2, in the same vdd n-well. The well and its ntap strip are extended to cover it. Its source goes down to the ntap strip on Metal1. Its drain goes down on a Metal4 line to the right of the input pair and joins the mirror track at the pair on Metal3. The gate contact carries the port label `kick` on Metal1. The cell outline did not change, because MK fits in the space left of the vout line.

## Mirror with 11/6 units

Each mirror has 11 diode units (MD1 to MD11, under M11) and 6 output units (MO1 to MO6, under M12), all hv NMOS 4u/25u. The 17 units are placed in three rows, with a dummy at each row end. The middle row holds five units and is set in by half a unit pitch, so its centre unit lies on the centre of the array and the arrangement is point-symmetric. The diode and output centroids therefore coincide. Rows are listed bottom up, as in `mirror_rows` of the layout script.

| Row | Units |
|---|---|
| 3 | X D D O D D O X |
| 2 | X D O D O D X |
| 1 | X O D D O D D X |

The wider rows first pushed the input pair, which was centred over them, into MK and the common line, and LVS found the tail and common nets split (`signoff extract signoff/rumtrimref_core.toml ptat_stage`). The pair is now centred under the tail and cascode row instead. The gate drop of each row is taken a quarter unit in from its first unit, because at mid-unit the drop of the shifted row would meet a drain of the row below.

| Result | Value | Command | Source |
|---|---|---|---|
| DRC | 0 errors | `signoff run signoff/rumtrimref_core.toml --only drc,lvs,pex` | layout |
| LVS | match | same run | layout |
| ptat_stage.area_um2 | 20766 | same run | layout |
| ptat_stage.wiring_fF | 660.7 | same run | extracted layout |
| mirror_row_output_on_diode | caught by lvs:ptat_stage | `signoff run signoff/rumtrimref_core.toml --only faults` | layout |
| stage_loop phase margin at tt | 70.6 deg, unity gain at 154 kHz, loop gain 59.0 dB | `signoff sim signoff/rumtrimref_core.toml stage_loop --corner tt` | extracted layout |
| stage margins at fast_hot (M11 at vin 200 mV, M12, diode) | 160.7 mV, 357.6 mV, 279.0 mV | `signoff sim signoff/rumtrimref.toml stage --corner fast_hot` | extracted layout |

The figures are from the 11/6 layout. The other corners of both benches were not run on it.

Note that both benches tie `kick` to vdd, so MK is off in them and the precharge itself is not exercised by these runs.
