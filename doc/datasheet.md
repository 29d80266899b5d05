# rumtrimref datasheet

rumtrimref is a trimmed sub-bandgap voltage reference on IHP SG13G2. It sets the regulation point of the buck and LDO loops of a power-management chip, runs from the 3.3 V rail (2.2 to 3.6 V) over -40 to 125 C, and is trimmed once at 27 C by its own comparator and SAR logic. After trim VREF sits at the zero-TC voltage of the design, which is the trim target in the table of electrical characteristics.

VREF is the sum of a scaled junction voltage and four PTAT steps. A diode-connected npn13G2 gives VBE, a two-transistor PMOS divider scales it, and a chain of four unbalanced PMOS pairs adds n phi_t ln(K1 K2) at each pair. The K2 mirror of the last pair holds a 5-bit binary trim array. Every bias comes from a self-biased specific-current (ISQ) source, and the circuit contains no resistor.

The specification asks for a VREF of about 0.7 V, which this design does not reach. The junction and the divider extrapolate to about 0.627 V at 0 K, and the four steps of the chain extrapolate below zero, so VREF has zero slope at a lower voltage. If your loops need 0.7 V, you must scale VREF up outside the IP.

## Block diagram

```
VDD ──┬────────────┬───────────────┬───────────────┬──────────────────────┐
      │            │               │               │                      │
  isq_bias ─pbias,pcas─► ctat_junction ─vbe─► vdiv ─vdiv─► ptat_stage x3 ─v3─► ptat_trim_stage ──► VREF
  (ISQ source,           (npn13G2 diode,     (2 lv PMOS,   (K2 = 11/6,        (5-bit K2 array,
   start-up, kick)        1 uA)               one n-well)   2 pF MIM each)     half-step segment)
```

The trim comparator and the SAR logic close the trim loop around the last stage:

```
                     TRIM[4:0], HALF
         ┌──────────────────────────────────────────────┐
         ▼                                              │
ptat_trim_stage ──VREF──► trim_comparator ──CMP_OUT──► sar_trim ◄── CLK, RST_N, TRIM_EN, FUSE[4:0]
                             ▲        ▲                 │   │
VTRIM (tester, 1 kohm) ──────┘        └─CMP_CLK, CMP_EN─┘   └──► CODE[4:0], DONE
```

The IP has two parts. The analog macro `rumtrimref` holds every block up to the comparator. The SAR logic `sar_trim` is placed and routed from standard cells on DVDD, and you connect it to the macro as listed in the second table below.

## Pins

The analog macro `rumtrimref` has the following ports. Its logic pins swing between VSS and DVDD. The trim switches take DVDD levels directly, and the comparator contains the level shifters for CMP_EN, CMP_CLK and CMP_OUT.

| Port | Domain | Direction | Function | With DVDD absent |
|---|---|---|---|---|
| VDD | VDD | supply | 3.3 V supply, 2.2 to 3.6 V | powered |
| DVDD | DVDD | supply | 1.2 V logic supply for the trim switches and the comparator's shifters | 0 V |
| VSS | both | ground | common ground | |
| VREF | VDD | output | reference output | between its code 0 and code 31 values |
| VTRIM | VDD | input | trim target from the tester through 1 kohm, comparator inn | high impedance, not connected to VREF |
| TRIM4 to TRIM0 | DVDD | input | trim code into the K2 array, TRIM4 is the MSB | binary segments off, K2 near midscale |
| HALF | DVDD | input | moves the half-weight segment, lowering VREF by about half a step | segment off |
| CMP_EN | DVDD | input | comparator enable, high powers it up | comparator held off by its keepers |
| CMP_CLK | DVDD | input | comparator clock, the latch resolves on the falling edge | no effect |
| CMP_OUT | DVDD | output | comparator decision, high when VREF is above VTRIM | 0 V |

The SAR logic `sar_trim` runs on DVDD. With DVDD absent all its outputs are at 0 V.

| Port | Direction | Connects to | Function |
|---|---|---|---|
| clk | input | tester | search clock, 100 kHz during trim |
| rst_n | input | chip reset | asynchronous reset, active low |
| trim_en | input | tester | starts the search, synchronised by two flip-flops |
| cmp | input | CMP_OUT | comparator decision |
| fuse[4:0] | input | fuse block | stored code |
| trim[4:0] | output | TRIM4 to TRIM0 | fuse[4:0] outside the search, the trial code during it |
| half | output | HALF | high during the search |
| code[4:0] | output | fuse block | search result |
| done | output | fuse block, tester | high from the end of the search until trim_en falls |
| cmp_clk | output | CMP_CLK | gated copy of clk |
| cmp_en | output | CMP_EN | high during the search |

Outside trim, you can tie VTRIM to VSS (as in the start-up testbench) or hold it at the trim target (as in the other testbenches). A floating VTRIM has not been simulated.

## Electrical characteristics

Figures are given over three corners and one mismatch run:

- tt: typical process, 3.3 V, 27 C, DVDD 1.2 V.
- slow_cold: ss, 2.2 V, -40 C, passives and HBT at wcs, DVDD 1.08 V.
- fast_hot: ff, 3.6 V, 125 C, passives and HBT at bcs, DVDD 1.32 V.
- Mismatch: 20 fixed-seed samples at tt.

Every testbench loads VREF with 1 pF and feeds the trim pins from the fuse levels with the comparator powered down, unless the row says otherwise. "Extracted core" means that ptat_stage and ptat_trim_stage are simulated from their extracted layouts (ptat_trim_stage with its parallel fingers merged) and the other cells from their schematics. "Model" is the project's error model, fitted at each corner from block testbenches of the same run.

Every figure in this table comes from one run of `bash .ci/run` on a clean clone at commit eee6ef7 (`signoff run signoff/rumtrimref.toml`), except the trim target, whose run is named in its row. Min and max are taken over the corners, or over the samples where the conditions say so. Typ is the tt figure where that run reports it on its own.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Trim target | 27 C, zero-TC VREF | | 579.2 | | mV | schematic, `signoff sim signoff/rumtrimref.toml zero_tc --corner tt` |
| VREF after the search, against the target | each corner's own supply and temperature | -0.12 | +0.01 | +0.01 | % | extracted core, search bench |
| VREF after the search, against the target | 20 samples, tt | -0.17 | | +0.09 | % | extracted core, search bench |
| VREF before trim, mean | 20 samples, tt, code 16 | | 583.0 | | mV | extracted core, search bench |
| VREF before trim, sigma | 20 samples, tt, code 16 | | 3.49 | | mV | extracted core, search bench |
| VREF before trim, sigma | each corner | 2.95 | 2.96 | 2.96 | mV | model, model bench |
| Drift after trim, box method | -40 to 125 C, 3.3 V | 17.6 | 20.4 | 29.6 | ppm/C | extracted core, drift bench |
| Drift after trim, box method | -40 to 125 C, 3.3 V, 20 samples, tt | 19.4 | | 45.8 | ppm/C | extracted core, drift bench |
| Trim yield (drift at most 75 ppm/C) | 1000 samples, each corner | 99.9 | 100 | 100 | % | model, model bench |
| Model against transistors | VREF change from 27 C, midscale code, -40 to 125 C | 0.15 | 0.19 | 0.27 | mV | model and extracted core, model bench |
| Comparator offset, sigma | 27 C, each corner's process, 3.3 V | | 0.244 | | mV | schematic, model bench |
| Line sensitivity | VDD 2.2 to 3.6 V | 0.006 | | 0.045 | %/V | extracted core, line bench |
| Supply current | tt, 3.3 V, 27 C, comparator powered down | | 6.41 | | uA | extracted core, idd bench |
| Output resistance at DC | 10 nA sink on VREF, code 16, each corner's supply | 254.2 | 254.2 | 327.9 | kohm | extracted core, line bench |
| Output noise | 10 Hz to 100 kHz, after the filter bypass has opened | 89.1 | 89.1 | 99.3 | uVrms | extracted core, noise bench |
| Output noise, model | 10 Hz to 100 kHz, each corner at 3.3 V | 87.3 | 87.3 | 103.4 | uVrms | model, model bench (transistors 89.1 to 106.4 in the same bench) |
| Trim range, code 0 | 27 C, against the target | -28.8 | | -16.1 | mV | extracted core, trim bench |
| Trim range, code 31 | 27 C, against the target | +17.4 | | +30.5 | mV | extracted core, trim bench |
| Largest trim step over mean step | 27 C and 125 C, VREF monotonic in code | | | 1.05 | | extracted core, trim bench |
| Start-up time to within 1% | 10 us ramp to 2.2 and 3.6 V, codes 0 and 31 | 37.3 | | 78.5 | us | extracted core, startup bench |
| VREF peak during the ramp | 2.2 and 3.6 V, codes 0 and 31 | 100.6 | | 106.7 | % of final | extracted core, startup bench |
| VREF move while the filter bypass opens | 150 to 800 us after the ramp, 2.2 and 3.6 V | 0.024 | | 0.057 | % | extracted core, startup bench |
| VREF peak after a dip to 0.5 V | dip at 800 us for 20 us, 10 us return, 2.2 and 3.6 V | 100.0 | | 108.7 | % of final | extracted core, startup bench |
| VREF peak through supply steps | 2.2 to 3.6 V and back, 1 us and 100 ns edges, codes 0 and 31 | 2.99 | 3.30 | 4.16 | % from final | extracted core, line_events bench |
| VREF back within 1% after a step | same steps | 9.4 | 11.1 | 19.2 | us | extracted core, line_events bench |
| VREF peak through a droop | 3.3 to 2.2 to 3.3 V, 1 us edges, 5 us at 2.2 V | 2.36 | 2.58 | 3.08 | % from final | extracted core, line_events bench |
| VREF back within 1% after the droop | from the droop's last edge | 7.5 | 9.6 | 15.9 | us | extracted core, line_events bench |
| VREF peak after a brown-out | 20 us dips to 0.8, 1.2, 1.6 V and 50 mV above the detector's trip, 2.2 and 3.6 V | 104.7 | 104.8 | 106.1 | % of final | extracted core, brownout bench |
| VREF back within 1% after a brown-out | from VDD's return through 2.2 V | 21.8 | 37.9 | 59.1 | us | extracted core, brownout bench |
| Supply-low detector, falling trip | VDD ramp of 1 mV/us | 1.40 | 1.57 | 1.68 | V | schematic, detector bench |
| Supply-low detector, release | VDD ramp of 1 mV/us; at most 1.72 V over 20 samples at tt | 1.53 | 1.69 | 1.81 | V | schematic, detector bench |
| VREF step when the comparator powers up | CMP_EN to the first trial code, half step included | 0.38 | 0.64 | 0.64 | % | extracted core, search bench |
| VREF step at DONE | comparator powering down | 0.14 | 0.25 | 0.25 | % | extracted core, search bench |
| Phase margin of the four stage loops | codes 0, 16 and 31 | 62.5 | | 68.5 | deg | extracted core, stability bench |

The output noise misses the specification's stretch goal of 60 uVrms. pbias is filtered inside isq_bias, and what is left comes from the divider and the devices of the four pairs, which give 81.5 uVrms at tt even with no bias noise at all. Below about 1 kHz the density is flicker noise.

The plots are drawn by scripts/datasheet_plots.py from the files that the testbenches write. `make datasheet-plots` draws them from a full `signoff run`, and `make datasheet-plots PLOT_OPTIONS=--sim` from the folders of `signoff sim`. The present plots were drawn from the outputs of the CI run at commit eee6ef7, the run of the table above.

![VREF against temperature after trim](datasheet_drift.png)

*VREF against temperature at 3.3 V, with the code that the on-chip search finds at 27 C at each corner (15 at tt, 10 at slow_cold, 19 at fast_hot). Extracted core, drift bench, CI run at commit eee6ef7.*

![Output noise density and supply rejection](datasheet_noise.png)

*Output noise density from 10 Hz to 100 kHz and supply rejection from VDD to VREF (the inverse of the small-signal gain) from 10 Hz to 10 MHz, code 16, comparator powered down, 1 pF load. Extracted core, noise bench, CI run at commit eee6ef7.*

## Trim procedure

Trim runs once, at 3.3 V and 27 C. The tester drives the trim target onto VTRIM through 1 kohm, runs CLK at 100 kHz, releases RST_N and asserts TRIM_EN. The SAR then runs the search on its own:

1. It enables the comparator, raises HALF and applies the trial code 10000.
2. It starts the comparator clock two clocks later. The first rising edge connects VREF to the comparator, and the first decision is discarded.
3. It decides one bit every two clocks from the MSB down. Each trial code is applied on a rising edge and VREF has one and a half periods to settle before the latch resolves on a falling edge. A bit is cleared when VREF is above VTRIM.
4. After the fifth decision it drops HALF, holds the result on CODE[4:0], raises DONE and powers the comparator down.

HALF lowers VREF by half a step during the decisions, so the stored code ends within half a step of the target instead of up to one step below it.

Clock edges are counted from the first rising edge of CLK that samples TRIM_EN high.

| Event | Rising edge of CLK | Time after TRIM_EN at 100 kHz |
|---|---|---|
| CMP_EN and HALF rise, trial code 10000 | 3 | 20 to 30 us |
| First comparator clock, VREF joins the comparator | 5 | 40 to 50 us |
| Decision on bit 4, trial code for bit 3 | 7 | 60 to 70 us |
| Decisions on bits 3, 2 and 1 | 9, 11, 13 | 80 to 130 us |
| Decision on bit 0, DONE rises, HALF and CMP_EN fall | 15 | 140 to 150 us |

Once DONE is high, the fuse block stores CODE[4:0]. You must program the fuses before TRIM_EN falls, because the trim inputs return to FUSE[4:0] on the second rising edge of CLK after TRIM_EN falls. DONE falls one clock later, and CODE[4:0] keeps the result until the next search or reset.

![VREF against trim code](datasheet_trim.png)

*VREF against trim code at tt, 3.3 V, at 27 C and 125 C, comparator powered down, HALF low. Extracted core, trim bench, CI run at commit eee6ef7.*

## Power-up

In normal operation TRIM_EN stays low and the trim array follows FUSE[4:0]. Hold RST_N low while DVDD comes up, because the enable synchroniser has no defined state before reset. While RST_N is low the trim inputs follow FUSE[4:0] without a clock.

DVDD and the fuse levels must be valid within 40 us after VDD starts to rise, because the start-up time is counted from the start of the ramp. The start-up testbench ramps VDD in 10 us and brings DVDD and the fuse levels up between 30 and 40 us. While the bias starts, and while VDD is below the stages' headroom, isq_bias holds the mirrors of stages 2 to 4 above their operating points, and then releases them over some 20 to 40 us, so that VREF rises toward its final value with little overshoot.

The bias line of the stages passes through a low-pass filter, which a bypass shorts while the bias starts. The bypass opens 174 to 605 us after VDD starts to rise (174 us at fast_hot and 2.2 V, 605 us at slow_cold and 3.6 V). VREF has settled before the bypass opens and moves by at most 0.06% as it opens. Its noise reaches the figure of the electrical characteristics only after the bypass has opened, so if your loop is sensitive to the reference noise, allow 650 us after VDD starts to rise.

![Start-up waveform](datasheet_startup.png)

*VREF during the first 200 us of a 10 us VDD ramp to 2.2 V and to 3.6 V at tt, slow_cold and fast_hot, with fuse codes 0 and 31 and a 1 pF load. Extracted core, startup bench, CI run at commit eee6ef7.*

With DVDD absent, the trim array keeps its fixed units and VREF stays between its code 0 and code 31 values. At tt a 10 us ramp of VDD to 3.3 V with DVDD at 0 V gave 579.7 mV after 100 us and a peak of 595.5 mV (extracted core, trim bench, CI run at commit eee6ef7).

## Supply events

VREF holds through the steps, droops and brown-outs that a buck or LDO input makes. A step of VDD inside the supply range does not start the mirror precharge again, and the bias lines follow VDD through the edge. On a fast rise, or on a fall faster than about 5 mV/us, the bias filter is bypassed and starts again from its input, and the bypass opens again 150 to 600 us later. The table of electrical characteristics gives the peaks and the recovery times.

| Event | What VREF does | Source |
|---|---|---|
| Step of VDD between 2.2 and 3.6 V, 1 us or 100 ns edges | moves by at most 4.16% (slow_cold) and is back within 1% by 19.2 us | extracted core, line_events bench, CI run at commit eee6ef7 |
| Droop from 3.3 to 2.2 V and back, 1 us edges, 5 us at 2.2 V | moves by at most 3.08% and is back within 1% by 15.9 us after the droop | same run |
| Dip of 20 us to 0.8, 1.2 or 1.6 V | peaks at most at 106.1% of final and is back within 1% by 59.1 us after VDD returns through 2.2 V | extracted core, brownout bench, same run |
| Dip of 20 us to 0.5 V | peaks at 100.0 to 108.7% (highest at tt and 3.6 V, code 31; the power-up peak there is 102.5%) and restarts as at power-up | extracted core, startup bench, same run |

Below the supply range a supply-low detector forces the start-up state: it holds the mirror precharge and the filter bypass while VDD is below 1.40 V (fast_hot), 1.57 V (tt) or 1.68 V (slow_cold), and releases them above 1.53 V, 1.69 V or 1.81 V (detector bench, a VDD ramp of 1 mV/us, same run). The release lies below 1.72 V in each of 20 mismatch samples at tt, so the detector never holds the start-up state inside the supply range. A dip that stays just above the falling trip does not set the detector, and VREF stays within the brown-out figures above.

Below about 0.7 V the bias itself nearly stops, so the detector, whose comparison is taken from the bias, cannot act. A deep-dip reset takes over there: it is powered from a node that keeps the supply from before a fast fall for a few microseconds, and it empties the bias core and releases the mirrors' drive, so the return from such a dip runs the power-up sequence, with its precharge. After a dip to 0.5 V (1 us fall, 20 us at 0.5 V, 10 us return) VREF is back within 1% 38 to 87 us after VDD starts to fall (startup bench, same run); hold your loops for that long after a dip this deep.

![VREF through supply events](datasheet_supply.png)

*VREF through the steps and the droop of the line_events bench at code 0 (left) and through a 20 us dip from 2.2 V to 0.8 V (right), at tt, slow_cold and fast_hot. Extracted core, CI run at commit eee6ef7.*

## Output drive

VREF is the output of the last stage and has a DC output resistance of 255 kohm at fast_hot, 278 kohm at tt and 327 kohm at slow_cold (line bench, a 10 nA sink at code 16). Connect it only to gate inputs, such as the input pair of your loop's error amplifier. A DC load of 1 nA moves VREF by about 0.3 mV (0.06%), and the figures of this datasheet hold for a 1 pF load with no DC load. Buffer VREF before any resistive divider.

## Area

Two cells are drawn in Magic. The areas are the figures that signoff reports for the drawn-core configuration (`signoff run signoff/rumtrimref_core.toml`).

| Cell | Instances | Area per instance | Area |
|---|---|---|---|
| ptat_stage | 3 | 20766 um2 | 62298 um2 |
| ptat_trim_stage | 1 | 339040 um2 | 339040 um2 |
| Drawn cells | | | 401338 um2 |

isq_bias, ctat_junction, vdiv and trim_comparator are not drawn yet, so the area of the whole macro is not known. The SAR logic is routed by the kit's stock OpenROAD flow.

![ptat_stage layout](ptat_stage_layout.png)

![ptat_trim_stage layout](ptat_trim_stage_layout.png)

## What is not characterised

- VREF of about 0.7 V, which the specification asks for, is not reached.
- The output noise exceeds the stretch goal, and it is characterised only after the bypass of the bias filter has opened. Noise is estimated from .noise with the comparator powered down, and the noise of the clocked comparator during trim is not estimated.
- Only the three corners above run in CI. The crossings of process, supply and temperature between them were run once outside CI, as described in [Corner crossings](crossings.md).
- Mismatch runs on transistors at tt only, with 20 samples. The trim yield comes from the model.
- The supply current is characterised at tt only, and only with the comparator powered down.
- VREF is characterised with a 1 pF load and no DC load, apart from the output resistance. A larger capacitance is not characterised.
- The kit does not vary junction leakage across corners. The n-well leakage of the divider lifts the divider output by about 5.5 mV at ss and 125 C in the models, and a larger real leakage would add drift.
- A floating VTRIM and a DVDD that comes up later than 40 us after VDD have not been simulated.
- Operation outside -40 to 125 C and 2.2 to 3.6 V, ageing, package stress and ESD are not characterised.
