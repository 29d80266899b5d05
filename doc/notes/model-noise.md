# Error model: noise of the chain

The model bench builds the noise at VREF from block benches at its own corner. Each block (the junction with the divider, the three chain stages and the trim stage) gives its own output noise with the bias lines held quiet, the transfer from pbias and from pcas to its output, and the gain from its input to its output. A bias bench gives the densities of pbias, of pcas and of their difference at the ports of isq_bias, loaded by the whole reference. The own noise of each block reaches VREF through the gains of the blocks after it and adds as power. The bias transfers of all blocks are summed as amplitudes before the bias densities are applied, because the same devices in isq_bias feed every block.

## What was seen

The first version held pbias and pcas with 1 F capacitors to VDD. At tt the trim stage then showed a flat own noise of 10.6 nV/√Hz, and the model gave 141 uVrms against 173 uVrms from .noise on the whole reference.

With the lines held by DC sources instead, the model gave 149 uVrms (-14 %). Its density agreed with the transistors within 0.1 % up to 2 kHz and fell short above, by 13 % at 25 kHz.

Both figures come from the noise part of the model bench, run alone on the header and cells that `signoff sim signoff/rumtrimref.toml model --corner tt -j 3` wrote, with ptat_stage and ptat_trim_stage extracted and the other cells from their schematics.

## Cause

The operating point of the trim stage bench needed the transient fallback. The fallback ramps the supply with the capacitors in place, so pbias followed VDD and isq_bias stayed in its zero-current state with VREF at 0 V.

The shortfall above 2 kHz came from the load stage. In the whole reference the tail of every stage moves with pbias, and the common node of the next stage pushes that movement back into the previous output through the gate capacitance of its M11. The block bench held the bias of its load stage quiet, so this path was missing. A chain typed out by hand, with one series source in the common pbias line, gave a bias transfer to VREF of 0.64 at 15.8 kHz, against 0.57 from the block benches.

## Fix

Each block bench first finds the levels of pbias and pcas in an operating point of the same circuit. The noise run then holds the block's bias lines with DC sources at those levels, and fails if the block's output moves by more than 0.5 mV from that operating point. The load stage shares the block's bias lines, so the series source that measures the bias transfer drives both.

| Corner | Model | Transistors | Model error | Bias share |
|---|---|---|---|---|
| tt | 171.3 uVrms | 173.2 uVrms | -1.3 % | 78.6 % |
| slow_cold | 206.8 uVrms | 209.9 uVrms | -1.7 % | 80.2 % |
| fast_hot | 173.5 uVrms | 174.9 uVrms | -0.9 % | 78.4 % |

The figures come from `signoff sim signoff/rumtrimref.toml model --corner CORNER -j 3` (model_noise_uvrms, transistor_noise_uvrms, noise_model_error_pct and noise_share_bias_pct), with the same cells as above. The model bench runs every corner at 3.3 V. The transistor figure is the total of ngspice, as in the noise bench. The model error compares the model with the transistor spectrum integrated by the same trapezoid rule over the same grid (20 points a decade from 10 Hz to 100 kHz), which lies 0.1 to 0.2 % above that total. Note that the model takes the cross density of pbias and pcas as real. The bench prints what pcas adds to the bias part, which was 0.02 to 0.1 %.
