# Trim comparator: its own bias lines and the first clock

## What was seen

In the typical search, pcas fell from 2.079 V to 1.952 V when CMP_EN rose, and VREF moved from 514.5 mV to 533.1 mV (+3.6%). It settled about 20 us later. At DONE it fell to 498.3 mV. The search stayed right only because the SAR waits long enough.

## Cause

The comparator's tail, sink reference and latch tail are unit legs on pbias and pcas, with power-down switches below their cascodes. When the switches close, the legs start to conduct and draw channel charge from pbias and pcas, which are shared with every stage tail and held only by the weak diodes of isq_bias.

## Fix

isq_bias has a second pair of lines for the comparator alone, pbias_cmp (a 2-unit diode leg with its own sink from vn) and pcas_cmp (a copy of the pcas diode). The comparator's power-down switches now load only these lines. The two lines add about 0.3 uA (supply current 5.75 uA at tt against 5.41 uA before, `signoff sim signoff/rumtrimref.toml idd --corner tt`, with ptat_stage extracted).

The search bench then showed a second step. At slow_cold the input switch closed 10 us after CMP_EN, while the preamplifier tail node was still charging its pair's well and gate (1.05 V against 1.33 V settled). The pair's gate capacitance carried that rise into VREF, which jumped by 18.6%. The SAR now sends its first comparator clock one period later, once the settle phase has counted one clock, so the input joins 20 us after CMP_EN.

| Figure (search bench, schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| enable_step_pct, before | about 3.6 | not run | not run |
| enable_step_pct, own lines, first clock after 10 us | 0.17 | 18.6 | 0.79 |
| enable_step_pct, own lines, first clock after 20 us | 0.17 | 0.29 | 0.79 |
| done_step_pct, shared lines | not run | 2.38 | not run |
| done_step_pct, own lines | 0.43 | 0.11 | 0.21 |

The enable figure includes the intended half step. At fast_hot, most of the 0.79% is the charge that the pair's gate, held on VTRIM, shares with VREF when the input switch closes. That share grows with the distance between VREF before trim and VTRIM. The figures come from `signoff sim signoff/rumtrimref.toml search --corner CORNER --schematic --samples 0`. The logic bench and the flow kept their figures after the SAR change (0 failures, slack 0.0009 ns slow and 0.0001 ns fast, `signoff sim signoff/rumtrimref.toml logic` and `... flow`).
