#!/usr/bin/env python3
"""Start-up time and VREF peaks against the operating point at the same code"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import measure, spice

SETTLE_BAND = 0.01
FINAL_WINDOW = 0.10
RAMP_RECORD_US = (0.0, 150.0)
RELEASE_RECORD_US = (150.0, 800.0)
BROWNOUT_RECORD_US = (800.0, 950.0)
BYPASS_OPEN = 0.9

workdir = Path(os.environ["SIGNOFF_DIR"])
temperature = float(os.environ["SIGNOFF_TEMP"])
target = spice.target_voltage()
times = []
ramp_peaks = []
brownout_peaks = []
release_steps = []
in_window = 1
for code in (0, 31):
    operating = sorted(spice.read_table(workdir / f"startup_op_code{code}.dat", 1))
    temps = [row[0] for row in operating]
    if not temps[0] - 1e-6 <= temperature <= temps[-1] + 1e-6:
        raise measure.MeasurementError(f"operating points do not reach {temperature} C")
    final = float(np.interp(temperature, temps, [row[1] for row in operating]))
    print(f"vref_op_code{code}_mv = {final * 1e3:.3f}")

    # Refuse a final value outside the widest trim range (code 0 at fast_hot is 8.3% low)
    if abs(final - target) > FINAL_WINDOW * target:
        in_window = 0

    rows = spice.read_table(workdir / f"startup_code{code}.dat", 2)
    time = np.array([row[0] for row in rows])
    vref = np.array([row[1] for row in rows])
    bypass_gate = np.array([row[3] for row in rows])

    # Judge the first ramp on its own record
    ramp_time, ramp_vref = measure.window(time, vref, RAMP_RECORD_US[0] * 1e-6, RAMP_RECORD_US[1] * 1e-6)
    settle = measure.settle_time(ramp_time, ramp_vref, final, SETTLE_BAND) * 1e6
    print(f"settle_code{code}_us = {settle:.3f}")
    times.append(settle)
    peak = measure.peak_pct(time, vref, final, *(edge * 1e-6 for edge in RAMP_RECORD_US))
    print(f"vref_peak_code{code}_pct = {peak:.2f}")
    ramp_peaks.append(peak)

    # Judge VREF while the filter's bypass opens
    start, stop = (edge * 1e-6 for edge in RELEASE_RECORD_US)
    vdd = float(os.environ["SIGNOFF_VDD"])
    opened = measure.first_crossing(time, bypass_gate, BYPASS_OPEN * vdd, after=RAMP_RECORD_US[1] * 1e-6)
    if opened > stop:
        raise measure.MeasurementError(f"the filter bypass opened at {opened * 1e6:.1f} us, after the dip")
    step = measure.excursion_pct(time, vref, final, start, stop)
    print(f"bypass_open_code{code}_us = {opened * 1e6:.1f}")
    print(f"release_step_code{code}_pct = {step:.3f}")
    release_steps.append(step)

    # Judge the return from the brown-out
    start, stop = (edge * 1e-6 for edge in BROWNOUT_RECORD_US)
    peak = measure.peak_pct(time, vref, final, start, stop)
    dip_time, dip_vref = measure.window(time, vref, start, stop)
    recovery = measure.settle_time(dip_time, dip_vref, final, SETTLE_BAND, start=start) * 1e6
    print(f"brownout_peak_code{code}_pct = {peak:.2f}")
    print(f"brownout_settle_code{code}_us = {recovery:.3f}")
    brownout_peaks.append(peak)

print(f"startup_final_ok = {in_window}")
print(f"settle_us = {measure.worst(times, 'max'):.3f}")
print(f"vref_peak_pct = {measure.worst(ramp_peaks, 'max'):.2f}")
print(f"brownout_peak_pct = {measure.worst(brownout_peaks, 'max'):.2f}")
print(f"release_step_pct = {measure.worst(release_steps, 'max'):.3f}")
