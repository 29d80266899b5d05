# Error model: fitting on the extracted core

## What was seen

With both drawn cells simulated from their extraction, the model bench first stopped with "a mirror side carries no device". After that was mended it ran past its 20 minutes at tt, still inside the mismatch sensitivities at -40 C.

## Cause

The bench read ln(K1 K2) from the cells it simulates, by the schematic's device names (xm11, xm12) and net names (mirror). An extracted cell has neither. The mismatch list then held 469 parameters, one per extracted unit and finger group, including the layout's dummies. Every altered operating point also fell back to gmin stepping, at about 1.3 s each, because the merged extraction of the trim stage names its inner nets a_X_Y#, and the bench sets no node set on a name with '#'.

## Fix

ln(K1 K2) is a design ratio, so the bench reads it from the schematic netlists in build/xschem. The simulations still use the extracted cells that signoff hands over. Devices of one cell with the same nodes, model and size are parallel units, so one of them is altered and its sigma is scaled by the square root of their count, which gives the same distribution. Dummies, whose terminals share one net, are left out, and the area of a merged finger group includes its M. This leaves 285 parameters. The merged extraction renames a_X_Y# to a_X_Y_n, so every node has a node set, and the three sensitivity temperatures run side by side in folders of their own. One corner now takes 2 min 19 s (`signoff sim signoff/rumtrimref.toml model --corner tt -j 2`, extracted core), with trim_yield 100% and model_agreement 0.316 mV at tt. A sensitivity taken with the full node sets matched the one taken after gmin stepping to 4e-8 V.
