# CI time

## What was seen

The clean-clone run of `.ci/run` at commit 0ced595 spent 18,456 s of user plus system time (307.6 CPU-minutes), and one at aca6355 16,839 s (280.7), against an aim of 150 and against the 120 minutes that a machine of 2 cores has. The submitted run of the same code failed in CI after 2,381 s; the part of its output that the issue tracker shows names no failed row besides the listed ones, so the cause there is not known from this project. Run-folder times of the local run at aca6355 put the model bench (about 30 CPU-minutes a corner at slow_cold, and the same again in the bias_pair_small_area fault's rerun), drift and search (23 runs each, 1.6 to 1.9 minutes a run), start-up (up to 6.3 minutes a run) and stability (8.1 minutes at slow_cold) first.

## Causes

- The search and drift benches, the comparator staircases of the model bench and the start-up bench took at most 20 to 50 ns per step over hundreds of microseconds, although the clock and supply edges are breakpoints and the step control resolves the fast parts itself.
- The operating point ran with `optran 1 1 1`, which skips the first Newton run from the initial guess; gmin and source stepping then failed at every corner and every run fell back to the 1 ms transient (12 s of a 76 s search run at tt). With the first Newton run, gmin stepping converged in 1.8 s in the same deck.
- The stability bench's eight ac analyses per code each solved the operating point again, each through the transient fallback (24 fallbacks a corner).
- The mismatch sensitivities took central differences, two operating points per parameter.

## Fix

- Largest steps: 200 ns in the search (same code and final VREF at tt; enable step 0.576% against 0.571%), 250 ns in the start-up bench (figures within 0.1% and 0.3 us), 0.5 us in the brown-out and detector benches, and 100 ns in the comparator staircases. 250 ns there stopped one run of the bias_pair_small_area fault with timestep too small (fast_hot, 27 C), as did 1 us in the brown-out bench and 2 us in the detector bench after the deep-dip reset was added.
- `optran 0 1 1 1u 1m 0` in the configuration and the command benches; decks whose points continue from a solved one (sensitivities from node sets, the stability bench, the trim bench's code sweeps) set `optran 1 1 1` in their control section, since there the first Newton run only adds a failed run per point (345 sensitivity points at slow_cold: 356 s with it; the code sweep at slow_cold: 107 s against 81 s).
- The stability bench solves the operating point once and starts its ac analyses from node sets of it (0.8 against 8.1 minutes at slow_cold, margins unchanged).
- Forward differences for the mismatch slopes, one point per parameter; the slopes move by about 0.5% (1.332 and 1.346 mV for 1 mV on the first bias device at slow_cold).

No row, corner, sample or fault was dropped. The clean-clone run at commit eee6ef7 took 23 minutes on 8 cores and 9,220 s of user plus system time (153.7 CPU-minutes), still a little over the aim of 150, which the pending list carries; the minutes of each bench are in the README's sign-off section.

## Runs that differed

Two clean-clone runs before that one failed on single runs that the same commit's earlier runs had passed: the comparator staircase at fast_hot under the bias_pair_small_area fault (250 ns steps, timestep too small at 4.6 us), and the brown-out run at slow_cold and 3.6 V (timestep too small on the return from the 1.6 V dip). Magic writes the merged extraction's coupling capacitances in an order that changes from run to run (535 lines, the same set in another order), so each run simulated another matrix. `scripts/sort_capacitances.py` now sorts them in the build, so every run simulates the same netlist. With the order fixed, the brown-out run at tt and 2.2 V stopped in the same way on the return from the 1.2 V dip; `.option itl4=100` and a largest step of 0.4 us did not help, while `trtol=1` and `reltol=5e-5` each ran all six brown-out runs. The brown-out bench now uses trtol=1.
