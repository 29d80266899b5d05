#!/usr/bin/env python3
"""VREF through supply steps and a droop, against its operating point at each supply"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import measure, spice

# Edges of benches/line_events.sp: (name, start, supply after the edge), times in us
EDGES = [
    ("rise_1us", 10.0, 3.6),
    ("fall_1us", 80.0, 2.2),
    ("rise_100ns", 150.0, 3.6),
    ("fall_100ns", 220.0, 2.2),
    ("rise_to_3v3", 290.0, 3.3),
]
DROOP = ("droop", 360.0, 366.0, 3.3)
END_US = 440.0
START_SUPPLY = float(os.environ["SIGNOFF_VDD"])
BAND = 0.01
DC_AGREEMENT = 0.001

workdir = Path(os.environ["SIGNOFF_DIR"])
target = spice.target_voltage()
step_peaks, step_recoveries, droop_peaks, droop_recoveries = [], [], [], []
for code in (0, 31):
    dc = spice.read_table(workdir / f"line_events_dc_code{code}.dat", 1)
    supplies = np.array([row[0] for row in dc])
    finals = np.array([row[1] for row in dc])
    final_at = lambda supply: float(np.interp(supply, supplies, finals))

    rows = spice.read_table(workdir / f"line_events_code{code}.dat", 4)
    time = np.array([row[0] for row in rows])
    vref = np.array([row[1] for row in rows])
    kick, bypass_gate, supply_low = (np.array([row[i] for row in rows]) for i in (3, 5, 7))

    # Refuse a start that is not the settled state
    start_final = final_at(START_SUPPLY)
    measure.settled_start(start_final, target, kick[0], bypass_gate[0], supply_low[0], START_SUPPLY)
    if abs(vref[0] - start_final) > DC_AGREEMENT * start_final:
        raise measure.MeasurementError(f"code {code}: transient starts at {vref[0]:.5f} V, the sweep at {start_final:.5f} V")
    print(f"vref_op_code{code}_mv = {start_final * 1e3:.3f}")

    # Judge each step until the next edge
    stops = [edge[1] for edge in EDGES[1:]] + [DROOP[1]]
    for (name, start, supply), stop in zip(EDGES, stops):
        final = final_at(supply)
        peak = measure.excursion_pct(time, vref, final, start * 1e-6, stop * 1e-6)
        recovery = measure.recovery_time(time, vref, final, BAND, start * 1e-6, stop * 1e-6) * 1e6
        print(f"{name}_peak_code{code}_pct = {peak:.3f}")
        print(f"{name}_recovery_code{code}_us = {recovery:.2f}")
        step_peaks.append(peak)
        step_recoveries.append(recovery)

    # Judge the droop from its fall, and its recovery from its last edge
    name, start, last_edge, supply = DROOP
    final = final_at(supply)
    peak = measure.excursion_pct(time, vref, final, start * 1e-6, END_US * 1e-6)
    recovery = measure.recovery_time(time, vref, final, BAND, last_edge * 1e-6, END_US * 1e-6) * 1e6
    print(f"droop_peak_code{code}_pct = {peak:.3f}")
    print(f"droop_recovery_code{code}_us = {recovery:.2f}")
    droop_peaks.append(peak)
    droop_recoveries.append(recovery)

print(f"step_peak_pct = {measure.worst(step_peaks, 'max'):.3f}")
print(f"step_recovery_us = {measure.worst(step_recoveries, 'max'):.2f}")
print(f"droop_peak_pct = {measure.worst(droop_peaks, 'max'):.3f}")
print(f"droop_recovery_us = {measure.worst(droop_recoveries, 'max'):.2f}")
