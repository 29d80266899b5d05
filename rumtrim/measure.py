"""Figures of merit of the reference"""

import numpy as np


class MeasurementError(ValueError):
    """A sweep or record that cannot give the figure."""


def _clean_pair(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1 or x.size != y.size:
        raise MeasurementError(f"{name}: axis and values differ in shape")
    if x.size < 3:
        raise MeasurementError(f"{name}: fewer than three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{name}: non-finite value in the record")
    order = np.argsort(x)
    return x[order], y[order]


def _covers(x, low, high, name, slack=1e-6):
    if x[0] > low + slack or x[-1] < high - slack:
        raise MeasurementError(f"{name}: sweep {x[0]:g} to {x[-1]:g} does not cover {low:g} to {high:g}")


def box_drift_ppm(temps_c, vref, t_low=-40.0, t_high=125.0, t_nominal=27.0):
    """Box-method drift: (max - min) / (span * VREF at the nominal temperature)."""
    temps, values = _clean_pair(temps_c, vref, "drift")
    _covers(temps, t_low, t_high, "drift")
    inside = (temps >= t_low - 1e-9) & (temps <= t_high + 1e-9)
    window = values[inside]
    nominal = float(np.interp(t_nominal, temps, values))
    if nominal <= 0:
        raise MeasurementError("drift: VREF at the nominal temperature is not positive")
    return (window.max() - window.min()) / ((t_high - t_low) * nominal) * 1e6


def line_sensitivity_pct_per_v(vdd, vref, v_low=2.2, v_high=3.6):
    """Line sensitivity: (max - min) / (supply span * mean VREF), in %/V."""
    supply, values = _clean_pair(vdd, vref, "line")
    _covers(supply, v_low, v_high, "line")
    inside = (supply >= v_low - 1e-9) & (supply <= v_high + 1e-9)
    window = values[inside]
    mean = window.mean()
    if mean <= 0:
        raise MeasurementError("line: mean VREF is not positive")
    return (window.max() - window.min()) / ((v_high - v_low) * mean) * 100.0


def output_resistance_ohm(sink_current, vref):
    """Output resistance from VREF against a DC sink current: the fall per ampere of sink."""
    current, values = _clean_pair(sink_current, vref, "output resistance")
    if current[-1] <= current[0]:
        raise MeasurementError("output resistance: the sink does not vary")
    slope = np.polyfit(current, values, 1)[0]
    if slope >= 0:
        raise MeasurementError("output resistance: VREF does not fall as the sink grows")
    return float(-slope)


def _last_exit(v, final, tolerance):
    """Index of the first point after the last one outside the band, None if none is outside."""
    outside = np.abs(v - final) > tolerance * abs(final)
    if not outside.any():
        return None
    return int(np.nonzero(outside)[0][-1]) + 1


def settle_time(time, value, final, tolerance, start=0.0):
    """Time from start after which value stays within tolerance (relative) of final."""
    t, v = _clean_pair(time, value, "settle")
    if final == 0:
        raise MeasurementError("settle: final value is zero")
    exit_index = _last_exit(v, final, tolerance)
    if exit_index is None:
        return t[0] - start
    if exit_index == len(t):
        raise MeasurementError("settle: the record ends outside the band")
    return t[exit_index] - start


def window(time, value, start, stop):
    """The part of a record from start to stop, which must lie inside it."""
    t, v = _clean_pair(time, value, "window")
    if start >= stop:
        raise MeasurementError(f"window: start {start:g} is not before stop {stop:g}")
    _covers(t, start, stop, "window", slack=1e-12)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 3:
        raise MeasurementError("window: fewer than three points inside")
    return t[inside], v[inside]


def peak_pct(time, value, final, start, stop):
    """Highest value between start and stop, in percent of the final value."""
    if final <= 0:
        raise MeasurementError("peak: the final value must be positive")
    _, v = window(time, value, start, stop)
    return 100.0 * float(np.max(v)) / final


def excursion_pct(time, value, reference, start, stop):
    """Largest distance from a reference value between start and stop, in percent of the reference."""
    if reference <= 0:
        raise MeasurementError("excursion: the reference value must be positive")
    _, v = window(time, value, start, stop)
    return 100.0 * float(np.max(np.abs(v - reference))) / reference


def first_crossing(time, value, level, after=0.0):
    """First time after the given one at which value rises through level."""
    t, v = _clean_pair(time, value, "crossing")
    later = t >= after
    above = (v >= level) & later
    below = (v < level) & later
    for index in np.nonzero(above)[0]:
        if index > 0 and below[index - 1]:
            return float(t[index])
    raise MeasurementError(f"crossing: no rise through {level:g} after {after:g}")


def recovery_time(time, value, final, tolerance, start, stop):
    """Time from start to the last exit from the band around final, within start to stop.

    A record still outside the band at stop gives the whole window, a lower bound that fails
    any limit shorter than the window."""
    if final == 0:
        raise MeasurementError("recovery: final value is zero")
    t, v = window(time, value, start, stop)
    exit_index = _last_exit(v, final, tolerance)
    if exit_index is None:
        return 0.0
    if exit_index == len(t):
        return stop - start
    return float(t[exit_index] - start)


def settled_start(vref, target, kick, bypass_gate, supply_low, supply, window=0.10, level=0.9):
    """Refuse a record whose first point is not the settled state of the reference.

    VREF within window (relative) of the target, kick and the filter's bypass gate above level
    times the supply, and the supply-low detector below the rest of it."""
    if abs(vref - target) > window * target:
        raise MeasurementError(f"start: VREF {vref:.4f} V is not near the target {target:.4f} V")
    if kick < level * supply or bypass_gate < level * supply:
        raise MeasurementError("start: kick or the bypass gate is low")
    if supply_low > (1 - level) * supply:
        raise MeasurementError("start: the supply-low detector is set")


def error_pct(vref, target):
    """Trimmed VREF against the target, in percent."""
    if not np.isfinite(vref) or not np.isfinite(target) or target <= 0:
        raise MeasurementError("error: VREF or target is not a finite positive number")
    return (vref - target) / target * 100.0


def decode_code(bit_voltages, logic_high):
    """Code from bit voltages listed MSB first; every bit must sit near a rail."""
    code = 0
    for voltage in bit_voltages:
        if not np.isfinite(voltage):
            raise MeasurementError("code: bit voltage is not finite")
        if voltage > 0.8 * logic_high:
            bit = 1
        elif voltage < 0.2 * logic_high:
            bit = 0
        else:
            raise MeasurementError(f"code: bit at {voltage:.3f} V is between the rails")
        code = 2 * code + bit
    return code


def worst(values, limit_kind):
    """Worst of several figures: the largest for a max limit, the smallest for a min limit."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError("worst: empty or non-finite list")
    if limit_kind == "max":
        return max(values)
    if limit_kind == "min":
        return min(values)
    raise MeasurementError(f"worst: unknown limit kind {limit_kind!r}")


def trim_steps(codes, vref):
    """Monotonicity, largest step and largest-to-mean step ratio of VREF against code."""
    codes, values = _clean_pair(codes, vref, "trim")
    if not np.allclose(np.diff(codes), 1.0):
        raise MeasurementError("trim: codes are not consecutive")
    steps = np.diff(values)
    mean = (values[-1] - values[0]) / (codes[-1] - codes[0])
    if mean <= 0:
        raise MeasurementError("trim: VREF does not rise from the first code to the last")
    return {
        "monotonic": int(np.all(steps > 0)),
        "largest_step": float(steps.max()),
        "smallest_step": float(steps.min()),
        "step_ratio": float(steps.max() / mean),
    }
