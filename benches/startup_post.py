#!/usr/bin/env python3
"""Start-up time against the operating point at the same code"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import measure, spice

SETTLE_BAND = 0.01
FINAL_WINDOW = 0.10

workdir = Path(os.environ["SIGNOFF_DIR"])
temperature = float(os.environ["SIGNOFF_TEMP"])
target = spice.target_voltage()
times = []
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

    rows = spice.read_table(workdir / f"startup_code{code}.dat", 1)
    time = [row[0] for row in rows]
    vref = [row[1] for row in rows]
    settle = measure.settle_time(time, vref, final, SETTLE_BAND) * 1e6
    print(f"settle_code{code}_us = {settle:.3f}")
    times.append(settle)

print(f"startup_final_ok = {in_window}")
print(f"settle_us = {measure.worst(times, 'max'):.3f}")
