# isq_bias start-up

## Cascode bias blocked the kick

The first start-up branch pulled only pbias low. In the start-up testbench (benches/blocks/isq_bias_startup.sp) at tt and at slow_cold, the loop stayed near 1 nA. pcas comes from a diode-connected PMOS fed by a copy of the loop current, so at zero current it sits near vdd and holds every cascode off, whatever pbias does. A second start-up device (MNS2) now pulls pcas low while st is high, and the loop starts at all three corners.

## Settling with the full pbias load

With pbias and pcas loaded by 44 unit legs (about 8 pF of gate on pbias), the first cut settled to 2 % in 41 us at tt, 71 us at slow_cold and 62 us at fast_hot (schematic), against 20 us wanted. Its diode side was one unit leg, so the whole pbias load sat inside the self-biased loop.

The loop now runs on its own gate, pcore, and a separate output diode of four unit legs, driven by MNO (a copy of MN4), makes pbias. The core legs are small (w 1.2u, l 12u, the unit leg's S at a seventh of its area), and the leg into vn carries four units, because vn has about 3 pF of NMOS gate on it. The core still relaxes with a time constant of 3 to 4 us after a disturbance, which is the slowest part of the settling. The first core, built from full unit legs with the output mirror added, relaxed with about 3.5 us at tt and settled in 24 to 31 us.

## DC start-up

A capacitive kick alone starts the loop only on a fast ramp, and an operating point could return the zero-current state. st is now pulled up by three series PMOS (w 0.3u, l 200u each, gate on vss), which pass 21 nA at slow_cold and 50 nA at tt. Two of them were used at first, but at 3.6 V and slow_cold their current exceeded what MNK can sink (see the line sensitivity note). MNK, a mirror of MN4 carrying two loop currents, pulls st low once the loop runs, and then carries the pull-up current. The operating point and a 1 ms supply ramp (benches/blocks/isq_bias_slowramp.sp) both find the running state at tt, slow_cold and fast_hot, and the loop starts near 1 V of supply.

The release device first had its gate on vg. vg moves little between a few nanoamperes and the final current, so MNK released st while the loop ran at about 9 nA, and the loop then took 20 us to grow by itself (tt). A gate on vn, with a current ratio to the pull-up, fixed this.

## Kick and simulation failures

A 10 x 10 um MIM kick made ngspice stop with "timestep too small" at the cascode node md at tt and slow_cold, and a kick of 4 x 4 um came too late to help. A 6 x 6 um kick is kept, which lifts st during a 10 us ramp. The bench also held the measured legs' drains at 1.0 and 1.2 V while vdd was still below them. These loads now ramp with the supply.

## pbias slewing at slow_cold

At slow_cold the loop starts only near the end of the ramp. MNO alone then pulled pbias down by 0.9 V with about 200 nA, which took 20 us. MNS3 now pulls pbias low together with pcore and pcas while st is high. The output diode recovers quickly from below, because it is overdriven there.

## Results

Start-up testbench, schematic, 10 us ramp, full load of 42 unit legs (junction 10, stages 24, comparator 6, spare 2), with the NMOS cascodes that fix the line sensitivity:

| Corner | Unit current | Settled to 2 % | Error at 20 us | Supply current of isq_bias |
|---|---|---|---|---|
| tt | 100.8 nA | 18.1 us | 0.89 % | 1.24 uA |
| slow_cold | 55.8 nA | 22.4 us | 4.7 % | 0.68 uA |
| fast_hot | 163.6 nA | 15.2 us | 0.26 % | 1.99 uA |

Ramped to 2.2 V and to 3.6 V instead of the corner's supply, the settling times are 18.2 and 18.1 us at tt, 22.4 and 21.4 us at slow_cold, and 16.6 and 15.2 us at fast_hot. The operating point gives the same unit current as the end of the transient at every corner. The 1 ms ramp starts the loop at 1.04 V (tt), 1.07 V (slow_cold) and 1.21 V (fast_hot).

slow_cold misses the 20 us aim by about 2 us (before the cascodes it missed by 4 us). There, st is high only near the end of the ramp, because MNS1 sees little gate drive at 2.2 V and -40 C, and the core then relaxes from an overshoot.
