#!/usr/bin/env python3
"""Trim bench: VREF against code at 27 C and 125 C, and with DVDD absent"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import decks, measure, spice
from rumtrim.benchenv import Corner

TEMPERATURES = (27, 125)


def code_sources(dvdd, half):
    """Fuse-block levels decoded from the swept code node, comparator powered down."""
    lines = ["vcode code 0 0"]
    for bit in range(4, -1, -1):
        lines.append(f"btrim{bit} TRIM{bit} 0 v = {dvdd:g} * (floor(v(code) / {2 ** bit} + 0.01)"
                     f" - 2 * floor(v(code) / {2 ** (bit + 1)} + 0.01))")
    lines += [f"vhalf HALF 0 {dvdd if half else 0:g}", "vcmp_clk CMP_CLK 0 0", "vcmp_en CMP_EN 0 0"]
    return lines


def code_sweep_deck(corner, temperature, half=False):
    lines = decks.preamble(f"rumtrimref VREF against code at {temperature} C", corner, temperature)
    lines += [
        f"vvdd VDD 0 {corner.vdd:g}",
        f"vdvdd DVDD 0 {corner.dvdd:g}",
        "vtrim_pin VTRIM 0 {vztc}",
        *code_sources(corner.dvdd, half),
        decks.REFERENCE,
        ".control",
        spice.CONTINUATION_OPTRAN,
        "save VREF",
        "dc vcode 0 31 1",
        f"wrdata code_{temperature}{'_half' if half else ''}.dat v(VREF)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def dvdd_absent_deck(corner):
    lines = decks.preamble("rumtrimref VDD ramp with DVDD absent", corner, 27)
    lines += [
        "vvdd VDD 0 dc 0 pwl(0 0 10u {vdd})".replace("{vdd}", f"{corner.vdd:g}"),
        "vdvdd DVDD 0 0",
        "vtrim_pin VTRIM 0 0",
        *decks.static_trim_sources(0, 0.0),
        decks.REFERENCE,
        "cload VREF 0 1p",
        ".control",
        "save VREF",
        "tran 50n 200u",
        "meas tran vref_dvdd_absent_low min v(VREF) from=100u to=200u",
        "meas tran vref_dvdd_absent_high max v(VREF) from=100u to=200u",
        "meas tran vref_dvdd_absent_peak max v(VREF) from=0 to=200u",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_sweep(corner, name):
    rows = sorted(spice.read_table(corner.workdir / f"{name}.dat", 1))
    return np.array([row[0] for row in rows]), np.array([row[1] for row in rows])


def main():
    corner = Corner.from_environment()
    target = spice.target_voltage()
    curves = {}
    monotonic = []
    for temperature in TEMPERATURES:
        print(f"sweeping codes at {temperature} C", flush=True)
        spice.run(code_sweep_deck(corner, temperature), corner.workdir, f"code_{temperature}")
        codes, vref = read_sweep(corner, f"code_{temperature}")
        curves[temperature] = vref
        steps = measure.trim_steps(codes, vref)
        monotonic.append(steps["monotonic"])
        print(f"trim_monotonic_{temperature}c = {steps['monotonic']}")
        print(f"trim_largest_step_{temperature}c_mv = {steps['largest_step'] * 1e3:.3f}")
        print(f"trim_step_ratio_{temperature}c = {steps['step_ratio']:.3f}")

    # Range and half step at the search temperature
    low, high = curves[27][0], curves[27][-1]
    print(f"trim_range_low_mv = {(low - target) * 1e3:.3f}")
    print(f"trim_range_high_mv = {(high - target) * 1e3:.3f}")
    print("sweeping codes with the half-step segment moved", flush=True)
    spice.run(code_sweep_deck(corner, 27, half=True), corner.workdir, "code_27_half")
    _, halved = read_sweep(corner, "code_27_half")
    step = (high - low) / 31
    print(f"half_step_ratio = {np.mean(curves[27] - halved) / step:.3f}")

    # DVDD absent while VDD ramps
    print("ramping VDD with DVDD absent", flush=True)
    log = spice.run(dvdd_absent_deck(corner), corner.workdir, "dvdd_absent")
    values = spice.figures(log, ("vref_dvdd_absent_low", "vref_dvdd_absent_high", "vref_dvdd_absent_peak"))
    inside = low <= values["vref_dvdd_absent_low"] and values["vref_dvdd_absent_high"] <= high
    print(f"vref_dvdd_absent_mv = {values['vref_dvdd_absent_high'] * 1e3:.3f}")
    print(f"vref_dvdd_absent_peak_mv = {values['vref_dvdd_absent_peak'] * 1e3:.3f}")
    print(f"dvdd_absent_in_range = {int(inside)}")
    print(f"trim_monotonic = {min(monotonic)}")


if __name__ == "__main__":
    main()
