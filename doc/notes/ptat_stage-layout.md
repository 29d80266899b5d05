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
