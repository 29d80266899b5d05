#!/usr/bin/env python3
"""VREF after brown-outs of several depths, against its settled value before the dip"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import measure, spice

# Dips of benches/brownout.sp: levels in the order run, the last found from the falling trip
DIPS = ("0v8", "1v2", "1v6", "missed")
DIP_START_US = 5.0
RECORD_END_US = 150.0
RANGE_LOW = 2.2
BAND = 0.01

workdir = Path(os.environ["SIGNOFF_DIR"])
supply = float(os.environ["SIGNOFF_VDD"])
target = spice.target_voltage()
peaks, recoveries = [], []
for code in (0, 31):
    for index, name in enumerate(DIPS):
        rows = spice.read_table(workdir / f"brownout_code{code}_dip{index}.dat", 5)
        time, vref, vdd, kick, bypass_gate, supply_low = (np.array([row[i] for row in rows]) for i in (0, 1, 3, 5, 7, 9))

        # Refuse a start that is not the settled state
        final = float(vref[0])
        measure.settled_start(final, target, kick[0], bypass_gate[0], supply_low[0], supply)

        # Judge the peak over the whole record, and the recovery from VDD's return to the range
        back = measure.first_crossing(time, vdd, RANGE_LOW - 1e-3, after=DIP_START_US * 1e-6 + 2e-6)
        peak = measure.peak_pct(time, vref, final, DIP_START_US * 1e-6, RECORD_END_US * 1e-6)
        recovery = measure.recovery_time(time, vref, final, BAND, back, RECORD_END_US * 1e-6) * 1e6
        print(f"peak_{name}_code{code}_pct = {peak:.2f}")
        print(f"recovery_{name}_code{code}_us = {recovery:.2f}")
        peaks.append(peak)
        recoveries.append(recovery)

print(f"peak_pct = {measure.worst(peaks, 'max'):.2f}")
print(f"recovery_us = {measure.worst(recoveries, 'max'):.2f}")
