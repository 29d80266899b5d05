# rumtrimref: VREF peak at power-up

## What was seen

The start-up bench met its settling row, but VREF rose far above its final value while VDD ramped. At tt and 3.6 V it reached 1.65 V at 8 us against a final 0.490 V at code 0, and it stayed above 110% of final for about 6 us. Every corner showed 1.1 to 1.7 V (224 to 337% of final), and a return of VDD after a dip to 0.8 V gave 121 to 134%. A buck or LDO loop that follows VREF would overshoot with it.

## Cause

Two effects add up along the chain.

The start-up branch of isq_bias pulls pcore, pcas and pbias low while st is high, so every stage tail runs far above its current for a few microseconds. With st removed from pbias alone, VREF still peaked at 185 to 216%, and the bias was no longer sure to start (tt at 2.2 V once failed to start in a run with both pull-downs removed).

The larger cause is in the stages. At power-up every mirror gate sits at 0 V, so the output devices sink nothing, and M12, whose gate is its own output, charges the output node until it nearly cuts off. The output then sits some 150 to 250 mV above its final value until the tail current has charged the mirror gates. The trim stage's mirror holds about 12,000 um2 of gate and charges from half a tail current, so its output stays high for 20 to 30 us. Each stage adds its own excess to the one it follows.

## Fix

Each stage has a small PMOS (MK, 1u/4u) from vdd into its mirror gate line, driven by a new line, kick, from isq_bias. kick is held low while the start-up branch is active (MNKR, gated by st), and a unit leg from pbias then charges a 2 pF MIM on kick, so kick reaches VDD about 25 us later. While kick is low, MK holds every mirror gate above its operating point, so each output is pulled low. As kick rises, MK turns off gradually and the mirrors fall to their operating points from above, so every output approaches its final value from below. Because the 2 pF holds kick down while VDD rises, the precharge also acts after a fast return of VDD. In steady state kick sits at VDD and MK is off.

The pull-downs of the start-up branch are unchanged, so the bias starts as before.

| Run | Peak, ramp to 2.2 and 3.6 V | Peak, dip to 0.5 V | Settling, ramp |
|---|---|---|---|
| before, tt | 268 to 337% | not run | 38.6 us |
| MK and kick, tt | 100.2 to 104.7% | 100.3 to 101.9% | 38.9 to 39.9 us |
| MK and kick, slow_cold | 100.1 to 102.1% | 100.7 to 102.3% | 42.9 to 57.1 us |
| MK and kick, fast_hot | 100.0 to 106.7% | 100.1 to 101.2% | 35.5 to 36.8 us |

The rows of the MK and kick runs come from `signoff sim signoff/rumtrimref.toml startup --corner CORNER --schematic` on the schematic, codes 0 and 31. The rows startup_peak and brownout_peak hold the peak at 110% of final at every corner.

## First stage

The wider divider that raised the zero-TC voltage carries about 0.5 nA at slow_cold. With the first stage precharged, its common node rose by some 0.4 V at the release and pushed the divider output from 0.459 V to 0.542 V through the first pair's gate and well, and VREF peaked at 108.3 to 108.5% at slow_cold (schematic). The top level therefore ties the kick input of the first stage to VDD, so that stage starts while the divider output is still forming. The peaks at slow_cold fell to 100.0 to 100.01% on the schematic, and the stages after it keep their precharge.

## Open case

A dip to 0.8 V is not covered. At fast_hot the bias keeps running at 0.8 V, so kick follows VDD down instead of being reset, and the stages recover while VDD passes 1.2 to 1.5 V, below the supply range. Before the divider change VREF then peaked at 126.1 to 128.3% of final (`signoff sim signoff/rumtrimref.toml startup --corner fast_hot --schematic --at dip_level=0.8`, schematic). On the present design, with the first stage left without precharge and the core extracted, it peaks at 111.0% at 2.2 V and 103.2% at 3.6 V (the same command without --schematic). It stays in signoff/pending.

The dip to 0.8 V is now covered by the supply-low detector of isq_bias, and a dip to 0.5 V has become the open case (doc/notes on the supply events).
