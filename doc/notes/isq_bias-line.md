# isq_bias line sensitivity

## Loop current followed the supply

The line testbench (benches/blocks/isq_bias_line.sp) sweeps the supply from 2.2 to 3.6 V with the full load of 42 unit legs, one of them held at 1.0 V. With the first cell, the unit current moved by 23.4 % at tt, 16.9 % at fast_hot and 33.4 % at slow_cold (schematic). The loop current alone moved by 14.6 % at tt.

Three NMOS devices had their drains on nodes that follow the supply: MN5 on pcore, MNO on pbias and MNC on pcas. MN5 runs at a fixed gate voltage, so DIBL raised its current with the supply, vx grew by 2.4 mV, and the loop turned that into the 14.6 %. MNO added another 8 % on the way to pbias, since its drain followed the supply while that of MN4, which it copies, stays at vn. MNC moved pcas by 60 mV against the supply in the same way.

Each of the three now has an NMOS cascode (MN5C, MNOC, MNCC) with its gate on vcb. vcb comes from one more loop leg into two stacked diodes. MNE2 runs at the current density of MN4, and MNE1 has the size and current of MN5C, so the cascoded drains sit near vn, the drain voltage of MN4. MNO then copies MN4 at equal drain voltage. The cascodes are 2 um long and MN5C is 4 um long. With 1 um cascodes the change at tt was 0.30 %. Without the DIBL boost, the loop current fell to 75 nA at tt, and MN2 and MN3 were shortened from 4.6 um to 3.5 um to restore 100 nA.

Part of what is left at fast_hot is impact ionisation in the cascodes, whose drains still see up to 2.5 V. At 3.6 V it adds about 0.08 % to the drain current of MN5C and of MNOC.

## Start-up branch came back on at 3.6 V and slow_cold

At slow_cold the old sweep jumped by 5 % between 3.5 and 3.6 V. The pull-up of st passes a current that grows with the square of the supply, and it reached about 107 nA at 3.6 V, -40 C and ss. MNK, which sinks at most two loop currents, could no longer hold st low, so st rose to 0.59 V and the start-up devices pulled extra current out of the loop and the outputs. Once the cascodes had removed the supply-driven rise of the loop current, the margin was gone completely. A third device in the pull-up stack gives 21 nA at 2.2 V and 72 nA at 3.6 V at slow_cold. st now stays below 25 mV over the whole sweep at every corner.

## Operating point not found

With a quarter of a loop current in the cascode bias leg, ngspice found no operating point at slow_cold. Gmin stepping, source stepping and the transient operating point all failed, with NaN on every node and the trouble reported at md. A transient from a supply ramp settled normally at 101 nA, so the circuit does have a running state there. The cascode bias leg now carries a whole loop current. With that, the operating point converged in all 60 cases tried: three corners, ten supplies from 2.2 to 3.6 V, and the loads of the start-up and the line testbenches.

The 1 ms supply ramp (benches/blocks/isq_bias_slowramp.sp) then stopped at slow_cold with "timestep too small" on md, at about 1.05 V of supply, just as the start-up branch switched on. md had 2 fF of estimated wire load. With 10 fF, the top of its routing estimate, every testbench runs at every corner. md was already the failing node of the earlier kick problem, so you should expect it to fail first when anything near the core changes.

## Results

Line testbench, schematic, supply from 2.2 to 3.6 V, measured leg at 1.0 V. The change is the peak-to-peak change as a percentage of the mean.

| Corner | Change before | Change after | Unit current at 3.3 V | Supply current at 3.3 V |
|---|---|---|---|---|
| tt | 23.4 % | 0.19 % | 100.8 nA | 1.24 uA |
| slow_cold | 33.4 % | 0.15 % | 55.8 nA | 0.71 uA |
| fast_hot | 16.9 % | 0.39 % | 163.2 nA | 1.98 uA |

Legs held at 0.5 V and at vdd - 0.6 V change by 0.20 % and 0.19 % at tt, 0.16 % and 0.15 % at slow_cold, and 0.39 % and 0.38 % at fast_hot. The cell's own supply current rose from 1.11 uA to 1.24 uA at tt, mostly for the cascode bias leg.
