# rumtrimref

rumtrimref is a trimmed sub-bandgap voltage reference for the buck and LDO loops of a power-management chip on IHP SG13G2. It runs from the 3.3 V rail (2.2 to 3.6 V) over -40 to 125 C and is trimmed once, at 27 C, by an on-chip comparator and a SystemVerilog SAR search. A diode-connected npn13G2 gives VBE, a two-transistor PMOS divider scales it, and a chain of four unbalanced PMOS pairs adds a PTAT step n phi_t ln(K1 K2) each. The last pair's K2 mirror holds the 5-bit trim array. Every bias comes from a self-biased specific-current (ISQ) source, and the circuit uses no resistor.

The [rumtrimref datasheet](doc/datasheet.md) tells you how to integrate, trim and power up the IP.

## Block diagram

```
VDD ──┬────────────┬───────────────┬───────────────┬──────────────────────┐
      │            │               │               │                      │
  isq_bias ─pbias,pcas─► ctat_junction ─vbe─► vdiv ─vdiv─► ptat_stage x3 ─v3─► ptat_trim_stage ──► VREF
  (ISQ source,           (npn13G2 diode,     (2 lv PMOS,   (K2 = 11/6,        (5-bit K2 array,
   start-up)              1 uA)               one n-well)   2 pF MIM each)     half-step segment)
                                                                                     │
VTRIM (tester, 1 kohm) ────────────────────────────────────────────────► trim_comparator ──CMP_OUT──► sar_trim (DVDD)
                                                                 TRIM[4:0], HALF ◄─────────────────────┘  CODE[4:0], DONE
```

isq_bias also drives two lines that the diagram leaves out. kick is held low while the bias starts and while VDD is below the stages' headroom, and two unit legs then charge it, so for some 20 to 40 us it holds the mirror gates of stages 2 to 4 above their operating points and VREF approaches its final value from below instead of overshooting (doc/notes on the VREF peak at power-up). pbias_cmp and pcas_cmp bias the comparator alone, so its power-down switches do not load the bias of the stages.

pbias leaves isq_bias through a low-pass filter (a 4.4 Mohm long PMOS and 7 pF of MIM, corner near 2.4 kHz at tt), which keeps the noise of the bias core out of the four stage tails. A bypass shorts the filter while the bias starts, and opens 174 to 605 us after VDD starts to rise (gate of the bypass at 90% of VDD, startup bench at 2.2 and 3.6 V and three corners). VREF moves by at most 0.06% as it opens (doc/notes on the output noise).

VREF holds through the supply events of a buck or LDO input (doc/notes on the supply events). kick's capacitor sits on VDD, so a step inside the supply range does not start the precharge again. pbias_diode and pcas are held to VDD by 15 pF and 2.4 pF, so a fast edge moves the tails little. A fast rise, or a fall faster than about 5 mV/us (a one-shot), closes the filter's bypass, and the filter starts again from its input. A supply-low detector, a replica of the last stage's stack against half a unit, resets kick and the bypass while VDD is below 1.40 to 1.68 V and releases them above 1.53 to 1.81 V (1 mV/us ramp, three corners). The top netlist carries an estimated capacitance on each route between cells until the macro is drawn.

A deep-dip reset, powered from the one-shot's hold node, which keeps the supply from before a fast fall for a few microseconds, empties the bias core and lifts pbias_diode to VDD when VDD falls below about 0.7 V, so the return from a deep brown-out runs the power-up sequence.

The leaf cells are xschem schematics in `xschem/`. All six are drawn as wired sheets and are edited as the source (doc/notes on the leaf sheets). `make sheet-pngs` draws each sheet into `doc/`: isq_bias below, in two tiers (the core and its bias lines, then the helpers for start-up and supply events, with the estimated wire loads between them), and ptat_trim_stage, the pair over its switched K2 segments and the DVDD inverters.

![isq_bias](doc/sheet_isq_bias.png)

![ptat_trim_stage](doc/sheet_ptat_trim_stage.png)

The top level, `netlist/rumtrimref.spice`, is hand-written SPICE. The SAR logic is `rtl/sar_trim.sv`. It runs in ngspice through d_cosim (Verilator) and in Icarus.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone at commit eee6ef7, which ran `signoff run` on both configurations (SIGNOFF OPEN for signoff/rumtrimref.toml, where every row is met and the one open item is the listed fault miss, and SIGNOFF PASS for signoff/rumtrimref_core.toml). The two drawn cells, ptat_stage and ptat_trim_stage, are simulated from their extracted layouts (ptat_trim_stage from its merged extraction), and the other cells from their schematics. signoff's table says "on the schematic" for these rows because some cells are still schematics. The error-model rows come from the model, fitted at each corner from block benches of that run.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| Drift after trim, -40 to 125 C, 3.3 V | at most 75 ppm/C | 17.6 to 29.6 ppm/C | tt, slow_cold, fast_hot | extracted core, drift bench |
| Drift after trim, 20 mismatch samples (project row) | at most 75 ppm/C | 19.4 to 45.8 ppm/C | tt | extracted core, drift bench |
| VREF after the search, 20 mismatch samples | within +-0.6% | -0.17 to +0.09% | tt | extracted core, search bench |
| VREF before trim, 20 mismatch samples | reported | 583.0 mV mean, 3.49 mV sigma | tt, code 16 | extracted core, search bench |
| Search at each corner | within +-0.6% | +0.01% (tt), -0.07% (slow_cold), -0.12% (fast_hot) | each corner | extracted core, search bench |
| Line sensitivity, 2.2 to 3.6 V | at most 0.2 %/V | 0.006 to 0.045 %/V | three corners | extracted core, line bench |
| Supply current, comparator off | at most 8 uA | 6.41 uA | tt | extracted core, idd bench |
| Start-up, 10 us ramp, 1 pF, DVDD valid at 40 us | within 1% by 100 us | 37.3 to 78.5 us | three corners, 2.2 and 3.6 V | extracted core, startup bench |
| VREF peak during the ramp (project row) | at most 110% of final | 100.6 to 106.7% | three corners, 2.2 and 3.6 V, codes 0 and 31 | extracted core, startup bench |
| VREF move while the bias filter's bypass opens (project row) | at most 1% | 0.024 to 0.057% | three corners, 2.2 and 3.6 V, codes 0 and 31 | extracted core, startup bench |
| VREF peak after a dip to 0.5 V at 800 us (project row) | at most 110% of final | 100.0 to 108.7% (highest at tt and 3.6 V, code 31) | three corners, 2.2 and 3.6 V, codes 0 and 31 | extracted core, startup bench |
| VREF through supply steps 2.2/3.6 V, 1 us and 100 ns edges (project rows) | at most 5%, back within 1% by 30 us | 2.99 to 4.16%, 9.4 to 19.2 us | three corners, codes 0 and 31 | extracted core, line_events bench |
| VREF through a droop 3.3/2.2/3.3 V (project rows) | at most 5%, back within 1% by 30 us | 2.36 to 3.08%, 7.5 to 15.9 us | three corners, codes 0 and 31 | extracted core, line_events bench |
| VREF after 20 us dips to 0.8, 1.2, 1.6 V and 50 mV above the detector's trip (project rows) | at most 110%, back within 1% by 100 us | 104.7 to 106.1%, 21.8 to 59.1 us | three corners, 2.2 and 3.6 V, codes 0 and 31 | extracted core, brownout bench |
| Supply-low detector release (project rows) | at most 2.1 V | 1.53 to 1.81 V, at most 1.72 V over 20 samples at tt; hysteresis 124 to 135 mV | three corners | schematic, detector bench |
| VREF step at comparator power-up (project row) | at most 1% | 0.38 to 0.64% | three corners | extracted core, search bench |
| VREF step at DONE (project row) | at most 1% | 0.14 to 0.25% | three corners | extracted core, search bench |
| Phase margin of the four stage loops | at least 45 deg | 62.5 to 68.5 deg | three corners, codes 0, 16, 31 | extracted core, stability bench |
| Trim yield, 1000 samples | at least 99% | 100% (tt, fast_hot), 99.9% (slow_cold) | three corners | model, model bench |
| Model against transistors, midscale | within 1 mV | 0.15 to 0.27 mV | three corners | model and extracted core, model bench |
| SAR bench and reset test | 0 failures, 0 unknown | 0 and 0 | Icarus | logic bench |
| Routed SAR, slack with 5% derate | at least 0 | 0.90 ns (slow), 0.087 ns (fast), hold; 0 violations | stock flow | flow bench |
| Drawn core: DRC, LVS, stage loops, trim steps | 0 errors, match, 45 deg, monotonic | 0, match, met, met | three corners | extracted core, drawn-core configuration |
| Output noise, 10 Hz to 100 kHz (stretch) | at most 60 uVrms | 89.1 (tt), 99.3 (slow_cold), 91.1 (fast_hot) uVrms | three corners | extracted core, noise bench |
| Drift at typical (stretch) | at most 40 ppm/C | 20.4 ppm/C | tt | extracted core, drift bench |

The model bench also gives, at each corner and 3.3 V: a VREF sigma before trim of 2.95 to 2.96 mV (against the 3.49 mV of the 20 transistor samples), a comparator offset sigma of 0.244 mV from its own mismatch run at 27 C, and an output noise of 87.3 (tt), 103.4 (slow_cold) and 89.4 (fast_hot) uVrms, 1.3 to 3.0% below the .noise of the whole reference in the same bench.

VREF's output resistance at DC is 254 kohm at tt, 328 kohm at slow_cold and 255 kohm at fast_hot (line bench, a 10 nA sink). VREF is meant to drive gate inputs only: a DC load of 1 nA moves it by about 0.06%.

The project's own rows add the trim steps (monotonic, largest step 1.05 times the mean at 27 C and at 125 C), the trim range (-16.1 to -28.8 mV and +17.4 to +30.5 mV around the target at 27 C), the half step, VREF with DVDD absent, the headroom margins of the first pair at fast_hot, and the comparator's decisions and off current. `build/signoff/rumtrimref/spec/table.md` lists every row after a run. The corner crossings, run once outside CI, are in doc/crossings.md.

## The nominal value

The specification asks for about 0.7 V. This design does not reach it. The zero-TC VREF of the whole reference is 0.5792 V at tt (schematic, `signoff sim signoff/rumtrimref.toml zero_tc --corner tt`). That is the trim target, held once in `netlist/target.spice`.

Two parts set it. The junction and the two-transistor PMOS divider extrapolate to about 0.627 V at 0 K, because the lower divider device (MPB, 144u/8.5u) is 4.8 times wider than the upper one (MPT, 30u/8.5u) and runs in weak inversion. The four steps of the chain extrapolate below zero, because the tail current of isq_bias rises faster with temperature than the specific current of the hv PMOS pairs, so their inversion levels rise as the die heats.

A flatter tail current, made by an lv NMOS beside MNO in isq_bias, reached 0.621 V and 0.689 V at tt. It failed the trim range and the drift rows, so it was not adopted. The three attempts and their figures are in the note on raising the zero-TC voltage (doc/notes). The gap to 0.7 V stays on the pending list as unmet.

## Trim procedure

The tester powers the part at 3.3 V and 27 C, drives the trim target (0.5792 V) onto VTRIM through 1 kohm, releases RST_N and asserts TRIM_EN, with CLK at 100 kHz. The SAR enables the comparator, raises HALF and waits three clocks. The first comparator clock comes two clock periods after CMP_EN rises, so the preamplifier tail has charged before the input switch closes, and the first strobe after that is discarded. The SAR then decides one bit every two clocks from the MSB down, so VREF has one and a half periods to settle on each trial code. After five decisions it drops HALF, holds the code on CODE[4:0], raises DONE and powers the comparator down. DONE rises about 15 clocks after TRIM_EN. The fuse block then stores CODE[4:0]. With TRIM_EN low, the trim array follows FUSE[4:0].

DVDD and the fuse levels must be valid within 40 us after VDD starts to rise, because the start-up limit of 100 us counts from the ramp. While DVDD is absent the trim array sits at midscale and VREF stays inside the trim range.

## Quick start

Two commands do all the set-up on a fresh machine (they install the Python packages and any missing Debian tools, then build what they need). The first runs the typical trim search and prints the code and the trimmed VREF. The second passes the tests.

```
make trim
make test
```

`bash .ci/run` does what CI does: it builds everything from source, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and runs the tests.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. `signoff/pending` lists every row not yet met and every part of the specification not yet built, each with its reason.

Two configurations are signed off. `signoff/rumtrimref.toml` (kind models) holds every row of the whole reference and simulates both drawn cells from their extraction. `signoff/rumtrimref_core.toml` (kind analog) holds the drawn core to zero DRC errors and an LVS match, and to its own rows on the stage loops and the trim steps, on the extraction.

The specification also asks for a script of the project's own that measures LU.b and the wide-line spacing rules. signoff's DRC runs the kit's main and maximal KLayout decks on each drawn cell, and these check both rules. The project writes no check that signoff makes, so no such script was written, and the pending list says so.

### Time

The clean-clone run of `.ci/run` at commit eee6ef7 took 23 minutes on this machine's 8 cores and 9,220 s of user plus system time (153.7 CPU-minutes, against an aim of 150, which the pending list carries; half of it, about 77 minutes, on a machine of 2 cores). The benches' run folders give these minutes of simulation, summed over their runs (each run is one ngspice process, except the model bench, which runs three at once): search 18.3 (23 runs), drift 17.2 (23), model 17.1 (3), trim 12.6 (3), brownout 11.9 (6), startup 4.2 (6), line_events 3.6 (3), flow 2.9, comparator 1.9, stability 1.7, noise 1.6, detector 1.6 (23), comparator_dvdd_absent 0.9, line 0.8, zero_tc 0.3, idd 0.2; the planted faults' reruns 8.3 (bias_pair_small_area, the model bench at three corners), 8.3 (mirror_unit_on_vss, the same) and 1.1 (swapped_comparator_inputs). The run before the changes in doc/notes on the CI time took 280.7 CPU-minutes.

### Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project. The fault must turn a passing row into a failing one.

| Fault | Slip | Must fail |
|---|---|---|
| swapped_comparator_inputs | the comparator's inputs swapped in the top level | the search at tt |
| mirror_unit_on_vss | one mirror diode unit of ptat_stage labelled vss in the schematic | the model's trim yield (a listed miss) |
| bias_pair_small_area | isq_bias's specific-current pair MN2 and MN3 drawn at 2u/3.5u instead of 8u/14u, at the same W/L | the model's trim yield |
| sar_inverted_decision | the SAR clears a bit when VREF is below VTRIM | the logic bench |
| mirror_row_output_on_diode | one output unit of a ptat_stage mirror row drawn onto the diode track | LVS of ptat_stage (drawn-core configuration) |

mirror_unit_on_vss is not caught, and the pending list carries it as a listed miss. Both configurations simulate ptat_stage from its layout, so the slip reaches only the error model, which reads K1 K2 from the schematics, and a K2 error is PTAT, so the trim removes it. bias_pair_small_area keeps the bias current but has a sixteenth of the area, so the threshold mismatch of the pair that sets every tail current grows fourfold. Its part that the trim cannot remove takes the model's trim yield to 89.0% at tt, 86.4% at slow_cold and 89.5% at fast_hot, against at least 99% (signoff's fault run in the CI run at commit eee6ef7).

## Layout

ptat_stage and ptat_trim_stage are drawn in Magic with the kit's device generators, each by a short script (`layout/ptat_stage.tcl`, `layout/ptat_trim_stage.tcl`, built by `make layout` into `build/layout/`). `make layout-png` draws the pictures in `doc/`.

| Cell | Area (LVS figure) | Matching |
|---|---|---|
| ptat_stage | 20766 um2 | M11 and M12 interdigitated in one n-well on the common source, with dummies; 11 diode and 6 output mirror units point-symmetric in three rows, with dummies; the 2 pF MIM beside the stage |
| ptat_trim_stage | 339040 um2 | the same pair; 89 mirror rows, every binary and half segment split symmetrically about the centre row among the fixed units, with dummies |

Magic extracts each of the trim array's 1,532 mirror fingers and their switches as devices of their own, 3,273 MOS in all, which took the benches of the whole reference past their time limits. `scripts/extract_merged.tcl` (run by `make merged`) extracts the trim stage again with parallel fingers of equal length merged into one instance with M and every coupling capacitance kept, and both configurations simulate that netlist. signoff holds it to an LVS match against the schematic and to at least half of Magic's capacitance.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the six leaf cells, drawn as wired sheets, and their symbols |
| `netlist/` | the top level and the trim target |
| `rtl/`, `tb/` | SAR logic, its d_cosim wrapper and its Icarus benches |
| `benches/` | the benches that signoff runs, and block benches in `benches/blocks/` |
| `rumtrim/` | measurement, simulation and error-model code |
| `flow/` | the stock OpenROAD flow for the SAR and its timing script |
| `layout/` | the Magic scripts of the drawn cells |
| `scripts/` | set-up, the merged extraction and the layout pictures |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `tests/` | pytest tests, planted faults in `tests/faults/` |
| `doc/` | the design review, the corner crossings, the notes on design failures and the layout pictures |
