#!/usr/bin/env python3
"""Zero-TC trim target of the whole reference"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import decks, measure, spice
from rumtrim.benchenv import Corner

CODES = (0, 8, 16, 24, 31)


def sweep_deck(corner, code):
    return decks.temperature_sweep(corner, code, f"sweep_code{code}.dat")


def best_setting(temps, curves):
    """Continuous code with the smallest box, by interpolation between the swept codes."""
    fine = np.linspace(CODES[0], CODES[-1], 3101)
    boxes = []
    for code in fine:
        vref = np.array([np.interp(code, CODES, curves[:, index]) for index in range(len(temps))])
        boxes.append(measure.box_drift_ppm(temps, vref))
    best = int(np.argmin(boxes))
    vref = np.array([np.interp(fine[best], CODES, curves[:, index]) for index in range(len(temps))])
    return fine[best], boxes[best], float(np.interp(27.0, temps, vref))


def main():
    corner = Corner.from_environment()
    curves = []
    temps = None
    for code in CODES:
        print(f"sweeping -40 to 125 C at code {code}", flush=True)
        spice.run(sweep_deck(corner, code), corner.workdir, f"sweep_code{code}")
        rows = sorted(spice.read_table(corner.workdir / f"sweep_code{code}.dat", 1))
        temps = np.array([row[0] for row in rows])
        curves.append([row[1] for row in rows])
        print(f"drift_code{code}_ppm = {measure.box_drift_ppm(temps, curves[-1]):.3f}")
        print(f"vref_27c_code{code}_mv = {np.interp(27.0, temps, curves[-1]) * 1e3:.3f}")
    code, box, target = best_setting(temps, np.array(curves))
    print(f"zero_tc_code = {code:.2f}")
    print(f"zero_tc_drift_ppm = {box:.3f}")
    print(f"zero_tc_mv = {target * 1e3:.3f}")
    print(f"target_offset_mv = {(target - spice.target_voltage()) * 1e3:.3f}")


if __name__ == "__main__":
    main()
