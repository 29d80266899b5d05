#!/usr/bin/env python3
"""Trim search bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import decks, measure, spice
from rumtrim.benchenv import Corner

WAVE_COLUMNS = ("VREF", "CMP_EN", "DONE", "HALF", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")
BEFORE_ENABLE_US = 2.0
# Stop short of the first trial code, whose edge moves VREF within nanoseconds
TRIAL_GUARD_US = 0.1


def run_search(corner, temperature=None, name="search"):
    """Run the on-chip search and return the code and the VREF figures."""
    log = spice.run(decks.trim_search(corner, temperature), corner.workdir, name)
    values = spice.figures(log, decks.SEARCH_FIGURES)
    bits = [values[f"code{bit}_level"] for bit in range(4, -1, -1)]
    code = measure.decode_code(bits, corner.dvdd)
    if measure.decode_code([values["done_level"]], corner.dvdd) != 1:
        raise spice.SimulationError(f"{name}: DONE is not high at the end of the search")
    if measure.decode_code([values["half_level"]], corner.dvdd) != 0:
        raise spice.SimulationError(f"{name}: HALF is still high after the search")
    return code, values["vref_final"], values["vref_pretrim"]


def mode_steps(workdir, dvdd, vref_final):
    """VREF excursions when the comparator powers up and when the search ends."""
    rows = spice.read_table(workdir / "search_wave.dat", len(WAVE_COLUMNS))
    time = np.array([row[0] for row in rows])
    wave = {name: np.array([row[2 * index + 1] for row in rows]) for index, name in enumerate(WAVE_COLUMNS)}
    vref = wave["VREF"]

    # Take the comparator start from CMP_EN, the first trial from any trim bit moving
    enable = measure.first_crossing(time, wave["CMP_EN"], dvdd / 2)
    bits = np.array([wave[f"TRIM{bit}"] > dvdd / 2 for bit in range(5)])
    moved = np.nonzero(np.any(bits != bits[:, [np.searchsorted(time, enable)]], axis=0) & (time > enable))[0]
    if not moved.size:
        raise measure.MeasurementError("no trial code follows CMP_EN")
    first_trial = time[moved[0]] - TRIAL_GUARD_US * 1e-6
    _, before = measure.window(time, vref, enable - BEFORE_ENABLE_US * 1e-6, enable)
    at_enable = measure.excursion_pct(time, vref, float(np.mean(before)), enable, first_trial)

    # Judge the end of the search against the held value
    done = measure.first_crossing(time, wave["DONE"], dvdd / 2)
    at_done = measure.excursion_pct(time, vref, vref_final, done, time[-1])
    return at_enable, at_done


def main():
    corner = Corner.from_environment()
    target = spice.target_voltage()
    print(f"search at {corner.name}: target {target:.4f} V", flush=True)
    code, vref, pretrim = run_search(corner)
    print(f"code = {code}")
    print(f"vref_pretrim_mv = {pretrim * 1e3:.3f}")
    print(f"vref_trimmed_mv = {vref * 1e3:.3f}")
    print(f"error_pct = {measure.error_pct(vref, target):.4f}")
    at_enable, at_done = mode_steps(corner.workdir, corner.dvdd, vref)
    print(f"enable_step_pct = {at_enable:.4f}")
    print(f"done_step_pct = {at_done:.4f}")


if __name__ == "__main__":
    main()
