#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rumtrim import spice  # noqa: E402

FULL_RUN = ROOT / "build" / "signoff" / "rumtrimref" / "spec"
SIM_RUN = "build/signoff/rumtrimref.sim.{bench}/spec"
CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_SUPPLY = {"tt": 3.3, "slow_cold": 2.2, "fast_hot": 3.6}
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE_LIMIT = 150_000


class PlotError(RuntimeError):
    """A file that a plot needs is missing, unreadable or out of range."""


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_columns(path, count, first=None, last=None, minimum_rows=2):
    """Columns of a wrdata table whose first column reaches from first to last."""
    print(f"reading {shown(path)}", flush=True)
    try:
        columns = spice.read_columns(path, count)
    except spice.SimulationError as exc:
        raise PlotError(str(exc).replace(str(path), shown(path))) from exc
    if not all(math.isfinite(value) for column in columns for value in column):
        raise PlotError(f"{shown(path)}: a value is not finite")
    if len(columns[0]) < minimum_rows:
        raise PlotError(f"{shown(path)}: {len(columns[0])} rows, at least {minimum_rows} needed")
    scale = columns[0]
    slack = 1e-6 * max(abs(first or 0), abs(last or 0))
    if first is not None and (min(scale) > first + slack or max(scale) < last - slack):
        raise PlotError(f"{shown(path)}: runs from {min(scale):g} to {max(scale):g}, {first:g} to {last:g} needed")
    return columns


class Runs:
    """Bench folders of one signoff run, or of one signoff sim per bench."""

    def __init__(self, folder, sim):
        self.folder = folder
        self.sim = sim

    def corner(self, bench, corner, vdd=None):
        base = ROOT / SIM_RUN.format(bench=bench) if self.sim else self.folder
        if not (base / bench).is_dir():
            command = f"sim signoff/rumtrimref.toml {bench}" if self.sim else "run signoff/rumtrimref.toml"
            raise PlotError(f"{shown(base / bench)} is missing, run signoff {command} first")

        # Name the folder as signoff does, with the row's supply when the row sets one
        name = corner if vdd is None else f"{corner}_vdd_{vdd:g}"
        path = base / bench / name
        if not path.is_dir():
            found = ", ".join(sorted(entry.name for entry in path.parent.iterdir())) or "nothing"
            raise PlotError(f"{shown(path)} is missing (found {found})")
        return path


def load_drift(runs):
    curves = {}
    for corner in CORNERS:
        folder = runs.corner("drift", corner, vdd=3.3)
        curves[corner] = read_columns(folder / "drift.dat", 2, -40, 125)
    return curves, folder.parent


def load_trim(runs):
    folder = runs.corner("trim", "tt")
    curves = {temperature: read_columns(folder / f"code_{temperature}.dat", 2, 0, 31, minimum_rows=32)
              for temperature in (27, 125)}
    return curves, folder.parent


def load_startup(runs, corners):
    curves = {}
    for vdd in (2.2, 3.6):
        for corner in corners:
            folder = runs.corner("startup", corner, vdd=vdd)
            for code in (0, 31):
                # keep VREF, the bypass gate of the bias filter is the third and fourth columns
                columns = read_columns(folder / f"startup_code{code}.dat", 4, 0, 950e-6)
                curves[vdd, corner, code] = columns[:2]
    return curves, folder.parent


def load_supply_events(runs):
    steps = {}
    dips = {}
    for corner in CORNERS:
        folder = runs.corner("line_events", corner, vdd=2.2)
        steps[corner] = read_columns(folder / "line_events_code0.dat", 8, 0, 440e-6)[:2]
        supply_folder = runs.corner("brownout", corner, vdd=2.2)
        # VREF of the dip to 0.8 V at code 0
        dips[corner] = read_columns(supply_folder / "brownout_code0_dip0.dat", 10, 0, 150e-6)[:2]
    return steps, dips, folder.parent.parent


def load_noise(runs):
    density = {}
    rejection = {}
    for corner in CORNERS:
        folder = runs.corner("noise", corner)
        frequency, value = read_columns(folder / "noise_density.dat", 2, 10, 100e3)
        if min(value) <= 0:
            raise PlotError(f"{shown(folder / 'noise_density.dat')}: density is not positive")
        density[corner] = frequency, value

        # Turn the complex transfer from VDD into a rejection in dB
        frequency, real, imaginary = read_columns(folder / "supply_transfer.dat", 3, 10, 10e6)
        gain = [math.hypot(re, im) for re, im in zip(real, imaginary)]
        if min(gain) <= 0:
            raise PlotError(f"{shown(folder / 'supply_transfer.dat')}: transfer is zero")
        rejection[corner] = frequency, [-20 * math.log10(value) for value in gain]
    return density, rejection, folder.parent


def finish(figure, source, path, bottom=0.04):
    figure.tight_layout(rect=(0, bottom, 1, 1))

    # Stamp the folder that the curves came from
    figure.text(0.01, 0.01, f"from {shown(source)}", fontsize=6, color="grey")
    figure.savefig(path, dpi=100)
    plt.close(figure)

    # Check the size of the picture
    size = path.stat().st_size
    print(f"wrote {shown(path)} ({size / 1000:.0f} kB)", flush=True)
    if size > SIZE_LIMIT:
        raise PlotError(f"{shown(path)} is {size} bytes, over {SIZE_LIMIT}")


def draw_drift(curves, source, target, path):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, (temperature, vref) in curves.items():
        axes.plot(temperature, [value * 1e3 for value in vref], color=COLOURS[corner], label=corner)
    axes.axhline(target * 1e3, color="grey", linestyle="--", linewidth=0.8, label="trim target")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF after trim at 27 C, VDD 3.3 V", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, source, path)


def draw_trim(curves, source, target, path):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for (temperature, (code, vref)), colour in zip(curves.items(), ("tab:blue", "tab:red")):
        axes.plot(code, [value * 1e3 for value in vref], marker=".", color=colour, label=f"{temperature} C")
    axes.axhline(target * 1e3, color="grey", linestyle="--", linewidth=0.8, label="trim target")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF against trim code, tt, VDD 3.3 V", fontsize=10)
    axes.set_xlim(0, 31)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, source, path)


def draw_startup(curves, source, path):
    figure, panels = plt.subplots(1, 2, figsize=(7.5, 3.7), sharey=True)
    for axes, vdd in zip(panels, (2.2, 3.6)):
        for (supply, corner, code), (time, vref) in curves.items():
            if supply != vdd:
                continue
            axes.plot([value * 1e6 for value in time], [value * 1e3 for value in vref],
                      linestyle="-" if code == 0 else "--", color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, code {code}")
        axes.set_title(f"VDD ramp to {vdd:g} V", fontsize=10)
        axes.set_xlabel("Time (us)")
        axes.set_xlim(0, 200)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("VREF (mV)")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=7, loc="lower center", bbox_to_anchor=(0.5, 0.03), ncol=3, frameon=False)
    finish(figure, source, path, bottom=0.12)


def draw_noise(density, rejection, source, path):
    figure, (noise_axes, supply_axes) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for corner in CORNERS:
        label = f"{corner}, {CORNER_SUPPLY[corner]:g} V"
        frequency, value = density[corner]
        noise_axes.loglog(frequency, [item * 1e9 for item in value], color=COLOURS[corner], label=label)
        frequency, value = rejection[corner]
        supply_axes.semilogx(frequency, value, color=COLOURS[corner], label=label)
    noise_axes.set_title("Output noise density", fontsize=10)
    noise_axes.set_xlabel("Frequency (Hz)")
    noise_axes.set_ylabel("Noise (nV/rtHz)")
    low, high = noise_axes.get_ylim()
    noise_axes.set_yticks([tick for tick in (100, 200, 500, 1000, 2000, 5000, 10000) if low <= tick <= high])
    noise_axes.yaxis.set_major_formatter(ScalarFormatter())
    noise_axes.yaxis.set_minor_formatter(NullFormatter())
    noise_axes.grid(True, which="both", linewidth=0.3)
    noise_axes.legend(fontsize=7)
    supply_axes.set_title("Supply rejection, VDD to VREF", fontsize=10)
    supply_axes.set_xlabel("Frequency (Hz)")
    supply_axes.set_ylabel("PSR (dB)")
    supply_axes.grid(True, which="both", linewidth=0.3)
    finish(figure, source, path)


def draw_supply_events(steps, dips, source, path):
    figure, (step_axes, dip_axes) = plt.subplots(1, 2, figsize=(7.5, 3.7))
    for corner in CORNERS:
        time, vref = steps[corner]
        step_axes.plot([value * 1e6 for value in time], [value * 1e3 for value in vref], color=COLOURS[corner],
                       linewidth=0.8, label=corner)
        time, vref = dips[corner]
        dip_axes.plot([value * 1e6 for value in time], [value * 1e3 for value in vref], color=COLOURS[corner],
                      linewidth=0.8, label=corner)
    step_axes.set_title("Steps 2.2/3.6 V, then a droop 3.3/2.2 V", fontsize=10)
    step_axes.set_xlabel("Time (us)")
    step_axes.set_ylabel("VREF (mV)")
    step_axes.set_xlim(0, 440)
    dip_axes.set_title("20 us dip from 2.2 to 0.8 V at 5 us", fontsize=10)
    dip_axes.set_xlabel("Time (us)")
    dip_axes.set_xlim(0, 150)
    for axes in (step_axes, dip_axes):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    finish(figure, source, path)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from the benches' outputs.")
    parser.add_argument("--runs", type=Path, default=FULL_RUN,
                        help=f"spec folder of a signoff run (default {shown(FULL_RUN)})")
    parser.add_argument("--sim", action="store_true",
                        help=f"take each bench from its own signoff sim folder, {SIM_RUN}")
    parser.add_argument("--startup-corners", default=",".join(CORNERS),
                        help="corners of the start-up plot, with commas between them (default all three)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    startup_corners = [corner for corner in arguments.startup_corners.split(",") if corner]
    unknown = [corner for corner in startup_corners if corner not in CORNERS]
    if unknown or not startup_corners:
        parser.error(f"unknown start-up corner: {', '.join(unknown) or 'none given'}")

    # Read every input before drawing, so a missing file leaves every picture as it was
    try:
        target = spice.target_voltage()
        runs = Runs(arguments.runs, arguments.sim)
        drift = load_drift(runs)
        trim = load_trim(runs)
        startup = load_startup(runs, startup_corners)
        noise = load_noise(runs)
        supply_events = load_supply_events(runs)

        # Draw the curves
        arguments.output.mkdir(parents=True, exist_ok=True)
        draw_drift(*drift, target, arguments.output / "datasheet_drift.png")
        draw_trim(*trim, target, arguments.output / "datasheet_trim.png")
        draw_startup(*startup, arguments.output / "datasheet_startup.png")
        draw_noise(*noise, arguments.output / "datasheet_noise.png")
        draw_supply_events(*supply_events, arguments.output / "datasheet_supply.png")
    except (PlotError, spice.SimulationError) as exc:
        print(f"datasheet plots failed: {exc}", file=sys.stderr)
        return 1
    print("datasheet plots written", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
