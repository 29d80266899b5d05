# ptat_trim_stage: code sweep in ngspice

## What was seen

The first trim bench stepped the code in a control loop with alter and op, and stored each result in a vector. Every stored vector was gone after the next analysis, and each comparison written with ">" stopped with "ambiguous output redirect".

## Cause

A vector made with let belongs to the plot that is current, and every analysis opens a new plot. In a let expression, ngspice reads ">" and "<" as redirection.

## Fix

The bench sweeps a code source with .dc and decodes it into the five bits with behavioural sources, so each temperature is one plot (dc1 at 27 C, dc2 at 125 C) and results are referred to by plot name. Comparisons use gt and lt.
