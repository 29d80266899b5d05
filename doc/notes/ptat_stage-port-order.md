# ptat_stage: subcircuit port order

## What was seen

The first netlist of ptat_stage had the ports in the order vdd vss pbias pcas vin fb vout, although the iopin instances in the schematic were in the order vdd vss pbias pcas vin vout fb.

## Cause

When a cell has a symbol, xschem writes the .subckt pins in the order of the pin boxes in the .sym file, not in the order of the iopins in the schematic.

## Fix

The pin boxes in ptat_stage.sym and ptat_trim_stage.sym are now listed in port order. Check the .subckt line after any change to a symbol.
