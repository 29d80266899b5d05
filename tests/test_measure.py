"""Measurement code of the benches"""

import numpy as np
import pytest

from rumtrim import measure
from rumtrim.measure import MeasurementError


def parabola(temps, top=0.5, bow=-2e-7, vertex=40.0):
    return top + bow * (temps - vertex) ** 2


def test_drift_of_known_parabola():
    temps = np.arange(-40, 126, 1.0)
    vref = parabola(temps)
    span = 2e-7 * (125 - 40.0) ** 2
    expected = abs(span) / (165 * parabola(np.array(27.0))) * 1e6
    assert measure.box_drift_ppm(temps, vref) == pytest.approx(expected, rel=1e-9)


def test_drift_of_linear_slope():
    temps = np.linspace(-40, 125, 34)
    vref = 0.5 + 50e-6 * (temps - 27)
    assert measure.box_drift_ppm(temps, vref) == pytest.approx(100.0, rel=1e-9)
    assert measure.box_drift_ppm(temps, 0.5 - 50e-6 * (temps - 27)) == pytest.approx(100.0, rel=1e-9)


def test_drift_ignores_sweep_order():
    temps = np.arange(-40, 126, 5.0)
    vref = parabola(temps)
    assert measure.box_drift_ppm(temps[::-1], vref[::-1]) == pytest.approx(measure.box_drift_ppm(temps, vref))


@pytest.mark.parametrize("temps, vref", [
    (np.arange(-40, 100, 5.0), np.full(28, 0.5)),
    (np.arange(-40, 126, 5.0), np.r_[np.full(33, 0.5), np.nan]),
    ([-40, 125], [0.5, 0.5]),
    (np.arange(-40, 126, 5.0), np.full(10, 0.5)),
])
def test_drift_refuses_bad_sweep(temps, vref):
    with pytest.raises(MeasurementError):
        measure.box_drift_ppm(temps, vref)


def test_line_sensitivity_known_slope():
    vdd = np.linspace(2.2, 3.6, 15)
    vref = 0.5 + 1e-3 * (vdd - 2.2)
    mean = vref.mean()
    assert measure.line_sensitivity_pct_per_v(vdd, vref) == pytest.approx(1e-3 / mean * 100, rel=1e-9)


def test_line_sensitivity_refuses_short_sweep():
    with pytest.raises(MeasurementError):
        measure.line_sensitivity_pct_per_v(np.linspace(2.5, 3.6, 12), np.full(12, 0.5))


def test_settle_time_of_exponential():
    time = np.linspace(0, 100e-6, 10001)
    value = 0.5 * (1 - np.exp(-time / 10e-6))
    expected = 10e-6 * np.log(100)
    assert measure.settle_time(time, value, 0.5, 0.01) == pytest.approx(expected, abs=2e-8)


def test_settle_time_sees_late_excursion():
    time = np.linspace(0, 100e-6, 1001)
    value = np.full_like(time, 0.5)
    value[500] = 0.4
    assert measure.settle_time(time, value, 0.5, 0.01) == pytest.approx(50.1e-6, abs=1e-9)


def test_settle_time_refuses_unsettled_record():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(MeasurementError):
        measure.settle_time(time, np.linspace(0, 0.4, 101), 0.5, 0.01)


def test_error_pct_sign():
    assert measure.error_pct(0.503, 0.5) == pytest.approx(0.6)
    assert measure.error_pct(0.497, 0.5) == pytest.approx(-0.6)


def test_decode_code_msb_first():
    assert measure.decode_code([1.2, 0, 1.2, 1.2, 0], 1.2) == 0b10110
    assert measure.decode_code([0, 1.2, 0, 0, 1.2], 1.2) == 0b01001


def test_decode_code_refuses_mid_rail_bit():
    with pytest.raises(MeasurementError):
        measure.decode_code([1.2, 0.6, 0, 0, 0], 1.2)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_worst_either_order(values):
    assert measure.worst(values, "max") == 3.0
    assert measure.worst(values[::-1], "max") == 3.0
    assert measure.worst(values, "min") == 1.0
    assert measure.worst(values[::-1], "min") == 1.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasurementError):
        measure.worst([], "max")
    with pytest.raises(MeasurementError):
        measure.worst([1.0, float("nan")], "min")


def test_trim_steps_even_ramp():
    codes = np.arange(32)
    result = measure.trim_steps(codes, 0.5 + 1.3e-3 * codes)
    assert result["monotonic"] == 1
    assert result["largest_step"] == pytest.approx(1.3e-3)
    assert result["step_ratio"] == pytest.approx(1.0)


def test_trim_steps_sees_a_dip_and_a_big_step():
    codes = np.arange(32)
    vref = 0.5 + 1.3e-3 * codes
    vref[16:] += 1.3e-3
    vref[20] -= 3.0e-3
    result = measure.trim_steps(codes, vref)
    assert result["monotonic"] == 0
    assert result["largest_step"] == pytest.approx(1.3e-3 + 3.0e-3)
    assert result["smallest_step"] == pytest.approx(1.3e-3 - 3.0e-3)


def test_trim_steps_either_order():
    codes = np.arange(32)
    vref = 0.5 + 1.3e-3 * codes + 0.2e-3 * (codes == 7)
    forward = measure.trim_steps(codes, vref)
    backward = measure.trim_steps(codes[::-1], vref[::-1])
    assert forward == backward


def test_trim_steps_refuses_gaps_and_falling_ramp():
    with pytest.raises(MeasurementError):
        measure.trim_steps([0, 1, 3, 4], [0.5, 0.51, 0.52, 0.53])
    with pytest.raises(MeasurementError):
        measure.trim_steps(np.arange(8), 0.5 - 1e-3 * np.arange(8))


def overshoot_record():
    time = np.linspace(0, 100e-6, 1001)
    value = 0.5 * (1 - np.exp(-time / 5e-6)) + 0.2 * np.exp(-((time - 20e-6) / 2e-6) ** 2)
    return time, value


def test_peak_of_known_bump():
    time, value = overshoot_record()
    top = 0.5 * (1 - np.exp(-4.0)) + 0.2
    assert measure.peak_pct(time, value, 0.5, 0.0, 100e-6) == pytest.approx(100 * top / 0.5, abs=0.05)
    assert measure.peak_pct(time, value, 0.25, 0.0, 100e-6) == pytest.approx(100 * top / 0.25, abs=0.1)


def test_peak_only_inside_window():
    time, value = overshoot_record()
    assert measure.peak_pct(time, value, 0.5, 50e-6, 100e-6) == pytest.approx(100.0, abs=0.01)


def test_peak_ignores_record_order():
    time, value = overshoot_record()
    assert measure.peak_pct(time[::-1], value[::-1], 0.5, 0.0, 100e-6) == pytest.approx(
        measure.peak_pct(time, value, 0.5, 0.0, 100e-6))


def test_excursion_both_signs():
    time = np.linspace(0, 10e-6, 101)
    dip = 0.5 - 0.01 * np.exp(-((time - 5e-6) / 1e-6) ** 2)
    rise = 0.5 + 0.02 * np.exp(-((time - 5e-6) / 1e-6) ** 2)
    assert measure.excursion_pct(time, dip, 0.5, 0.0, 10e-6) == pytest.approx(2.0, abs=0.01)
    assert measure.excursion_pct(time, rise, 0.5, 0.0, 10e-6) == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("start, stop", [(0.0, 200e-6), (60e-6, 40e-6), (-1e-6, 10e-6)])
def test_window_outside_record_fails(start, stop):
    time, value = overshoot_record()
    with pytest.raises(MeasurementError):
        measure.peak_pct(time, value, 0.5, start, stop)


def test_peak_of_garbled_record_fails():
    time, value = overshoot_record()
    value[10] = np.nan
    with pytest.raises(MeasurementError):
        measure.peak_pct(time, value, 0.5, 0.0, 100e-6)
    with pytest.raises(MeasurementError):
        measure.peak_pct(time, value[:-1], 0.5, 0.0, 100e-6)
    with pytest.raises(MeasurementError):
        measure.excursion_pct(time, value, 0.0, 0.0, 100e-6)


def test_first_crossing_of_known_edges():
    time = np.linspace(0, 100e-6, 1001)
    enable = np.where((time >= 40e-6) & (time < 70e-6), 1.2, 0.0)
    assert measure.first_crossing(time, enable, 0.6) == pytest.approx(40e-6)
    assert measure.first_crossing(time, 2 * enable, 1.2) == pytest.approx(40e-6)
    with pytest.raises(MeasurementError):
        measure.first_crossing(time, enable, 0.6, after=50e-6)


def test_first_crossing_needs_a_rise():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        measure.first_crossing(time, np.full(101, 1.2), 0.6)
    with pytest.raises(MeasurementError):
        measure.first_crossing(time, 1.2 - time * 1e5, 0.6)


def test_recovery_of_decaying_step():
    time = np.linspace(0, 100e-6, 10001)
    final = 0.5
    value = final * (1 + 0.05 * np.exp(-(time - 10e-6) / 5e-6) * (time >= 10e-6))
    expected = 5e-6 * np.log(5.0)
    assert measure.recovery_time(time, value, final, 0.01, 10e-6, 100e-6) == pytest.approx(expected, abs=2e-8)
    below = final * (1 - 0.05 * np.exp(-(time - 10e-6) / 5e-6) * (time >= 10e-6))
    assert measure.recovery_time(time, below, final, 0.01, 10e-6, 100e-6) == pytest.approx(expected, abs=2e-8)


def test_recovery_still_outside_gives_whole_window():
    time = np.linspace(0, 100e-6, 1001)
    value = np.full_like(time, 0.52)
    assert measure.recovery_time(time, value, 0.5, 0.01, 20e-6, 80e-6) == pytest.approx(60e-6)


def test_recovery_inside_band_is_zero():
    time = np.linspace(0, 100e-6, 1001)
    assert measure.recovery_time(time, np.full_like(time, 0.501), 0.5, 0.01, 0, 100e-6) == 0.0


def test_recovery_refuses_garbled_record():
    time = np.linspace(0, 100e-6, 101)
    value = np.full_like(time, 0.5)
    value[40] = np.nan
    with pytest.raises(MeasurementError):
        measure.recovery_time(time, value, 0.5, 0.01, 0, 100e-6)
    with pytest.raises(MeasurementError):
        measure.recovery_time(time, np.full_like(time, 0.5), 0.5, 0.01, 0, 200e-6)


def test_output_resistance_of_known_slope():
    current = np.array([0, 5e-9, 10e-9])
    vref = 0.58 - 300e3 * current
    assert measure.output_resistance_ohm(current, vref) == pytest.approx(300e3, rel=1e-9)
    assert measure.output_resistance_ohm(current[::-1], vref[::-1]) == pytest.approx(300e3, rel=1e-9)


def test_output_resistance_refuses_rising_or_garbled_record():
    current = np.array([0, 5e-9, 10e-9])
    with pytest.raises(MeasurementError):
        measure.output_resistance_ohm(current, 0.58 + 1e5 * current)
    with pytest.raises(MeasurementError):
        measure.output_resistance_ohm(current[:2], np.array([0.58, 0.579]))
    with pytest.raises(MeasurementError):
        measure.output_resistance_ohm(current, np.array([0.58, np.nan, 0.57]))


def test_settled_start_passes_the_settled_state():
    measure.settled_start(0.579, 0.5792, 3.3, 3.3, 0.08, 3.3)


@pytest.mark.parametrize("vref, kick, bypass_gate, supply_low", [
    (0.50, 3.3, 3.3, 0.0),  # VREF far from the target
    (0.579, 0.2, 3.3, 0.0),  # kick still low
    (0.579, 3.3, 1.0, 0.0),  # bypass still closed
    (0.579, 3.3, 3.3, 2.0),  # detector set
])
def test_settled_start_refuses_other_states(vref, kick, bypass_gate, supply_low):
    with pytest.raises(MeasurementError):
        measure.settled_start(vref, 0.5792, kick, bypass_gate, supply_low, 3.3)
