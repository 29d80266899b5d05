#!/usr/bin/env python3
"""Start-up time against the operating point at the same code"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import measure, spice

SETTLE_BAND = 0.01
FINAL_WINDOW = 0.08

workdir = Path(os.environ["SIGNOFF_DIR"])
target = spice.target_voltage()
times = []
in_window = 1
for code in (0, 31):
    operating = spice.read_table(workdir / f"startup_op_code{code}.dat", 1)
    final = operating[0][1]
    print(f"vref_op_code{code}_mv = {final * 1e3:.3f}")

    # Refuse a final value that is not a running reference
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
