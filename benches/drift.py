#!/usr/bin/env python3
"""Drift bench: search at 27 C, then a temperature sweep with that code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import decks, measure, spice
from rumtrim.benchenv import Corner
from search import run_search


def main():
    corner = Corner.from_environment()
    print(f"drift at {corner.name}: search at 27 C", flush=True)
    code, _, _ = run_search(corner, temperature=27, name="drift_search")
    print(f"sweeping -40 to 125 C at code {code}", flush=True)
    spice.run(decks.temperature_sweep(corner, code, "drift.dat"), corner.workdir, "drift_sweep")
    rows = spice.read_table(corner.workdir / "drift.dat", 1)
    temps = [row[0] for row in rows]
    vref = [row[1] for row in rows]
    print(f"code = {code}")
    print(f"drift_ppm = {measure.box_drift_ppm(temps, vref):.3f}")


if __name__ == "__main__":
    main()
