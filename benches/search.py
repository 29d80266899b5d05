#!/usr/bin/env python3
"""Trim search bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import decks, measure, spice
from rumtrim.benchenv import Corner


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


def main():
    corner = Corner.from_environment()
    target = spice.target_voltage()
    print(f"search at {corner.name}: target {target:.4f} V", flush=True)
    code, vref, pretrim = run_search(corner)
    print(f"code = {code}")
    print(f"vref_pretrim_mv = {pretrim * 1e3:.3f}")
    print(f"vref_trimmed_mv = {vref * 1e3:.3f}")
    print(f"error_pct = {measure.error_pct(vref, target):.4f}")


if __name__ == "__main__":
    main()
