# rumtrimref: operating point at -40 C

## What was seen

A temperature sweep of the whole reference that started at -40 C stopped at its first point. Gmin and source stepping failed, and ngspice reported trouble in the npn13G2 of ctat_junction. The same deck swept from 27 C to 125 C without trouble. Later, at the slow_cold corner, the transient operating point of the trim search failed in the same way, so the search bench gave no figure.

## Cause

From a zero start at -40 C the junction current and the weak-inversion currents of the bias loop are tiny, and the Newton iteration does not find the running state. It is a convergence problem of the simulator, not a second state of the circuit: the same operating point is found from any warmer start.

## Fix

Every temperature sweep runs downwards, from 125 C to -40 C, so each point starts from the warmer solution before it. Every deck also sets `cshunt=1e-15`, a 1 fF shunt on each node that lets the pseudo-transient operating point converge at slow_cold. The shunt is small next to the estimated wire loads of 3 to 50 fF and changes no figure that the benches print by more than their last digit at tt.
