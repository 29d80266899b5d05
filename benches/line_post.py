#!/usr/bin/env python3
"""Line sensitivity from the supply sweep"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import measure, spice

rows = sorted(spice.read_table(Path(os.environ["SIGNOFF_DIR"]) / "line.dat", 1))
supply = [row[0] for row in rows]
vref = [row[1] for row in rows]
print(f"vref_line_min_mv = {min(vref) * 1e3:.3f}")
print(f"vref_line_max_mv = {max(vref) * 1e3:.3f}")
print(f"sensitivity_pct_per_v = {measure.line_sensitivity_pct_per_v(supply, vref):.5f}")

# Output resistance from a 10 nA sink at the corner's supply
sink = sorted(spice.read_table(Path(os.environ["SIGNOFF_DIR"]) / "line_sink.dat", 1))
current = [row[0] for row in sink]
voltage = [row[1] for row in sink]
print(f"output_resistance_kohm = {measure.output_resistance_ohm(current, voltage) / 1e3:.1f}")
