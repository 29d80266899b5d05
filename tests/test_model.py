"""Error model of the reference"""

import numpy as np
import pytest

from rumtrim import model
from rumtrim.model import ModelError

TEMPS = np.arange(-40.0, 126.0, 5.0)


def synthetic_vbe(temps, vg0=1.17, vbe0=0.66, eta=3.4):
    return model.vbe_equation(temps, vg0, vbe0, eta)


def flat_trim(step_27=1.5e-3, half=0.5):
    """Trim steps of an ideal PTAT array: code offsets proportional to absolute temperature."""
    codes = np.arange(32)
    cold = 0.5 + step_27 * (codes - 16)
    hot = 0.5 + step_27 * (125 + model.KELVIN) / model.T0 * (codes - 16)
    return model.TrimFit.fit(cold, hot, cold - half * step_27)


def linear_reference(slope=30e-6, level=0.5):
    """Reference whose VREF at midscale is level + slope (T - 27), built from exact blocks."""
    junction = model.JunctionFit(vg0=level - slope * model.T0, vbe0=level, eta=1.0, residual=0.0)
    divider = model.RatioFit((1.0, 0.0, 0.0), 0.0)
    no_step = model.StepFit((0.0,), 1.0, 0.0)
    return model.ReferenceModel(junction, divider, (no_step,) * 3, no_step, flat_trim())


# Junction fit

@pytest.mark.parametrize("vg0, eta", [(1.17, 3.4), (1.12, 4.5), (0.95, 5.6)])
def test_vbe_fit_returns_known_parameters(vg0, eta):
    print(f"fitting a synthetic VBE with VG0 {vg0} V and eta {eta}")
    fit = model.JunctionFit.fit(TEMPS, synthetic_vbe(TEMPS, vg0=vg0, eta=eta))
    assert fit.vg0 == pytest.approx(vg0, abs=1e-5)
    assert fit.eta == pytest.approx(eta, abs=1e-3)
    assert fit.vbe0 == pytest.approx(0.66, abs=1e-6)
    assert fit.residual < 1e-7


def test_vbe_equation_falls_with_temperature():
    vbe = synthetic_vbe(TEMPS)
    assert np.all(np.diff(vbe) < 0)
    assert synthetic_vbe(np.array(27.0)) == pytest.approx(0.66, abs=1e-12)


def test_vbe_fit_ignores_sweep_order():
    vbe = synthetic_vbe(TEMPS)
    forward = model.JunctionFit.fit(TEMPS, vbe)
    backward = model.JunctionFit.fit(TEMPS[::-1], vbe[::-1])
    assert backward.vg0 == pytest.approx(forward.vg0, abs=1e-9)
    assert backward.eta == pytest.approx(forward.eta, abs=1e-7)


# Divider and steps

def test_divider_ratio_fit():
    vin = synthetic_vbe(TEMPS)
    ratio = 0.54 + 2e-5 * (TEMPS - 27) - 1e-8 * (TEMPS - 27) ** 2 + 3e-11 * (TEMPS - 27) ** 3
    fit = model.RatioFit.fit(TEMPS, vin, ratio * vin)
    assert fit.coefficients == pytest.approx((0.54, 2e-5, -1e-8, 3e-11), rel=1e-6)
    assert fit(np.array(80.0)) == pytest.approx(0.54 + 2e-5 * 53 - 1e-8 * 53 ** 2 + 3e-11 * 53 ** 3, rel=1e-9)


@pytest.mark.parametrize("leakage", [4e-5, -4e-5])
def test_divider_fit_separates_leakage(leakage):
    print(f"fitting a divider ratio with a leakage term of {leakage:g}")
    vin = synthetic_vbe(TEMPS)
    ratio = 0.54 + 2e-5 * (TEMPS - 27) - 1e-8 * (TEMPS - 27) ** 2 + leakage * model.leakage_shape(TEMPS)
    fit = model.RatioFit.fit(TEMPS, vin, ratio * vin)
    assert fit.leakage == pytest.approx(leakage, rel=1e-4)
    assert fit.coefficients[:3] == pytest.approx((0.54, 2e-5, -1e-8), rel=1e-4, abs=1e-12)
    assert fit(np.array(125.0)) == pytest.approx(ratio[-1], rel=1e-9)
    assert fit.residual < 1e-9


def test_leakage_shape_known_values():
    assert model.leakage_shape(27.0) == pytest.approx(1.0, abs=1e-12)
    assert model.leakage_shape(37.0) == pytest.approx(4.040, rel=1e-3)
    assert model.leakage_shape(-40.0) < 1e-4 < 1e4 < model.leakage_shape(125.0)


def test_step_fit_returns_slope_factor():
    log_ratio = np.log(1.8)
    step = (2.6 + 3e-3 * (TEMPS - 27) - 7e-6 * (TEMPS - 27) ** 2) * model.thermal_voltage(TEMPS) * log_ratio
    fit = model.StepFit.fit(TEMPS, step, log_ratio)
    assert fit.coefficients == pytest.approx((2.6, 3e-3, -7e-6), rel=1e-6)
    assert fit(np.array(27.0)) == pytest.approx(2.6 * model.thermal_voltage(27.0) * log_ratio, rel=1e-9)


def test_thermal_voltage_at_27c():
    assert model.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_trim_fit_reproduces_code_sweeps():
    codes = np.arange(32)
    cold = 0.50 + 1.4e-3 * (codes - 16) + 2e-6 * (codes - 16) ** 2
    hot = 0.51 + 2.0e-3 * (codes - 16)
    trim = model.TrimFit.fit(cold, hot, cold - 0.7e-3)
    for code in (0, 7, 16, 31):
        assert trim(np.array(27.0), code) == pytest.approx(cold[code] - cold[16], abs=1e-12)
        assert trim(np.array(125.0), code) == pytest.approx(hot[code] - hot[16], abs=1e-12)
    assert trim.mean_step(27.0) == pytest.approx((cold[31] - cold[0]) / 31, rel=1e-9)
    assert np.allclose(trim.half_drop, 0.7e-3)


# Search

@pytest.mark.parametrize("code", [0, 5, 16, 20, 31])
def test_search_finds_the_code_at_target(code):
    steps = 0.5 + 1.5e-3 * np.arange(32)
    half = np.full(32, 0.75e-3)
    assert model.search_code(steps, half, steps[code], 0.0) == code


def test_search_rounds_to_the_nearer_code():
    steps = 0.5 + 1.5e-3 * np.arange(32)
    half = np.full(32, 0.75e-3)
    assert model.search_code(steps, half, steps[20] + 0.6e-3, 0.0) == 20
    assert model.search_code(steps, half, steps[20] + 0.9e-3, 0.0) == 21
    assert model.search_code(steps, half, steps[20] - 0.9e-3, 0.0) == 19


def test_comparator_offset_moves_the_code():
    steps = 0.5 + 1.5e-3 * np.arange(32)
    half = np.full(32, 0.75e-3)
    assert model.search_code(steps, half, steps[20], 1.0e-3) == 21
    assert model.search_code(steps, half, steps[20], -1.0e-3) == 19


# Drift and yield

def test_known_drift_of_synthetic_reference():
    slope, level = 30e-6, 0.5
    reference = linear_reference(slope, level)
    expected = slope / level * 1e6
    print(f"synthetic VREF: {slope * 1e6:g} uV/K at {level} V, expected drift {expected:.2f} ppm/C")
    assert reference.vref(np.array(27.0)) == pytest.approx(level, abs=1e-12)
    silent = [model.MismatchSource("none", "none", 0.0, 0.0, 0.0, 0.0)]
    result = model.trim_yield(reference, silent, level, 0.0, samples=20, seed=3, limit=expected * 1.01)
    assert np.all(result.codes == 16)
    assert result.worst_drift == pytest.approx(expected, rel=1e-9)
    assert result.yield_pct == 100.0
    failing = model.trim_yield(reference, silent, level, 0.0, samples=20, seed=3, limit=expected * 0.99)
    assert failing.yield_pct == 0.0


def test_offset_that_is_flat_trims_into_a_slope():
    reference = linear_reference(0.0, 0.5)
    source = model.MismatchSource("pair", "stage", 4.5e-3, 1.0, 1.0, 1.0)
    result = model.trim_yield(reference, [source], 0.5, 0.0, samples=200, seed=5)
    assert result.pretrim_sigma == pytest.approx(4.5e-3, rel=0.15)
    assert np.ptp(result.codes) > 2
    assert result.worst_drift > 20.0


def ptat_source(name, group, sigma, slope):
    """Source whose sensitivity scales with absolute temperature."""
    scale = [(temp + model.KELVIN) / model.T0 for temp in (model.T_LOW, model.T_NOMINAL, model.T_HIGH)]
    return model.MismatchSource(name, group, sigma, *(slope * factor for factor in scale))


def test_offsets_follow_source_sigma():
    sources = [model.MismatchSource("nmos", "bias", 0.7e-3, 0.5, 0.5, 0.5),
               model.MismatchSource("pmos", "stage", 0.225e-3, -0.5, -1.0, -2.0)]
    temps = np.array([-40.0, 27.0, 125.0])
    print("drawing 40000 samples of two sources")
    offsets = model.draw_offsets(sources, temps, 40000, np.random.default_rng(7))
    assert np.std(offsets[:, 0]) == pytest.approx(np.hypot(0.35e-3, 0.1125e-3), rel=0.02)
    assert np.std(offsets[:, 1]) == pytest.approx(np.hypot(0.35e-3, 0.225e-3), rel=0.02)
    assert np.std(offsets[:, 2]) == pytest.approx(np.hypot(0.35e-3, 0.45e-3), rel=0.02)


def test_source_returns_its_three_sensitivities():
    source = model.MismatchSource("mirror", "stage", 1e-3, 0.8, 1.1, 1.7)
    temps = np.array([-40.0, 27.0, 125.0])
    assert source.sensitivity(temps) == pytest.approx([0.8, 1.1, 1.7], abs=1e-12)
    assert source.rest(27.0) == pytest.approx(0.0, abs=1e-15)
    assert source.ptat(125.0) == pytest.approx(1.1 * (125 + model.KELVIN) / model.T0, rel=1e-12)


def test_ptat_source_leaves_no_rest():
    source = ptat_source("junction", "hbt", 0.1, -14e-3)
    temps = np.arange(-40.0, 126.0, 5.0)
    assert np.allclose(source.rest(temps), 0.0, atol=1e-15)
    assert source.sensitivity(125.0) == pytest.approx(-14e-3 * (125 + model.KELVIN) / model.T0, rel=1e-12)


def test_offset_that_is_ptat_trims_away():
    reference = linear_reference(0.0, 0.5)
    step = reference.trim.mean_step(27.0)
    source = ptat_source("bias", "bias", 4 * step, 1.0)
    result = model.trim_yield(reference, [source], 0.5, 0.0, samples=200, seed=5, limit=6.0)
    print(f"PTAT offsets of {4 * step * 1e3:.2f} mV sigma, worst trimmed drift {result.worst_drift:.2f} ppm/C")
    assert np.ptp(result.codes) > 4
    assert result.yield_pct == 100.0


def test_group_sigmas_split_ptat_and_rest():
    sources = [ptat_source("a", "bias", 1e-3, 2.0), ptat_source("b", "bias", 1e-3, -2.0),
               model.MismatchSource("c", "stage", 2e-3, 0.5, 1.0, 1.5)]
    nominal = model.group_sigmas(sources, 27.0, "ptat")
    assert nominal["bias"] == pytest.approx(np.sqrt(8) * 1e-3, rel=1e-12)
    assert nominal["stage"] == pytest.approx(2e-3, rel=1e-12)
    assert model.total_sigma(nominal) == pytest.approx(np.sqrt(12) * 1e-3, rel=1e-12)
    hot = model.group_sigmas(sources, 125.0, "rest")
    assert hot["bias"] == pytest.approx(0.0, abs=1e-15)
    expected = 2e-3 * (1.5 - (125 + model.KELVIN) / model.T0)
    assert hot["stage"] == pytest.approx(abs(expected), rel=1e-12)
    both = model.group_sigmas(sources[::-1], 125.0, "rest")
    assert both == pytest.approx(hot)


def test_central_difference_known_slopes():
    plus = np.array([0.5012, 0.4990, 0.5001])
    minus = np.array([0.4988, 0.5010, 0.4999])
    steps = np.array([1e-3, 1e-3, 1e-2])
    assert model.central_difference(plus, minus, steps) == pytest.approx([1.2, -1.0, 0.01], rel=1e-9)
    assert model.central_difference(minus, plus, steps) == pytest.approx([-1.2, 1.0, -0.01], rel=1e-9)


def test_forward_difference_known_slopes():
    plus = np.array([0.5012, 0.4990, 0.5001])
    steps = np.array([1e-3, 1e-3, 1e-2])
    assert model.forward_difference(plus, 0.5, steps) == pytest.approx([1.2, -1.0, 0.01], rel=1e-9)


def test_forward_difference_refuses_bad_input():
    with pytest.raises(model.ModelError):
        model.forward_difference([0.5012], 0.5, [0.0])
    with pytest.raises(model.ModelError):
        model.forward_difference([0.5012, 0.5], 0.5, [1e-3])
    with pytest.raises(model.ModelError):
        model.forward_difference([np.nan], 0.5, [1e-3])


def test_yield_repeats_with_the_seed():
    reference = linear_reference(0.0, 0.5)
    source = model.MismatchSource("pair", "stage", 0.45e-3, 0.9, 1.0, 1.1)
    first = model.trim_yield(reference, [source], 0.5, 0.25e-3, samples=50, seed=11)
    second = model.trim_yield(reference, [source], 0.5, 0.25e-3, samples=50, seed=11)
    assert np.array_equal(first.drifts, second.drifts)


# Worst-case picks

def test_worst_sample_in_both_orders():
    drifts = np.array([12.0, 80.5, 33.0, 79.0, 5.0])
    forward = model.worst_sample(drifts)
    backward = model.worst_sample(drifts[::-1])
    assert drifts[forward] == drifts[::-1][backward] == 80.5


def test_agreement_in_both_orders():
    reference = linear_reference(30e-6, 0.5)
    transistors = reference.vref(TEMPS) + np.where(TEMPS == 125.0, 0.8e-3, 0.0) + np.where(TEMPS == -40.0, -0.3e-3, 0.0)
    forward = model.agreement(reference, TEMPS, transistors)
    backward = model.agreement(reference, TEMPS[::-1], transistors[::-1])
    assert forward == pytest.approx(0.8e-3, abs=1e-12)
    assert backward == pytest.approx(forward, abs=1e-15)


def test_agreement_measures_change_not_level():
    reference = linear_reference(30e-6, 0.5)
    assert model.agreement(reference, TEMPS, reference.vref(TEMPS) + 5e-3) == pytest.approx(0.0, abs=1e-12)


# Bad sweeps

BAD_SWEEPS = [
    ("too few points", np.array([-40.0, 27.0, 125.0]), None),
    ("not finite", TEMPS, "nan"),
    ("narrow", np.arange(-40.0, 101.0, 5.0), None),
    ("starts warm", np.arange(-20.0, 126.0, 5.0), None),
    ("repeated point", np.r_[TEMPS, 125.0], None),
]


@pytest.mark.parametrize("label, temps, damage", BAD_SWEEPS, ids=[case[0] for case in BAD_SWEEPS])
def test_bad_sweep_fails(label, temps, damage):
    values = synthetic_vbe(temps)
    if damage == "nan":
        values[len(values) // 2] = np.nan
    print(f"feeding a sweep that is {label}")
    with pytest.raises(ModelError):
        model.JunctionFit.fit(temps, values)
    with pytest.raises(ModelError):
        model.StepFit.fit(temps, values * 0.05, np.log(1.8))
    with pytest.raises(ModelError):
        model.RatioFit.fit(temps, values, 0.54 * values)
    with pytest.raises(ModelError):
        model.agreement(linear_reference(), temps, values)


def test_missing_sweep_fails():
    with pytest.raises(ModelError):
        model.JunctionFit.fit([], [])
    with pytest.raises(ModelError):
        model.StepFit.fit(TEMPS, synthetic_vbe(TEMPS)[:-1], 1.0)


@pytest.mark.parametrize("damage", ["short", "nan", "falling"])
def test_bad_code_sweep_fails(damage):
    codes = np.arange(32)
    cold = 0.5 + 1.5e-3 * (codes - 16)
    hot = 0.5 + 2.0e-3 * (codes - 16)
    if damage == "short":
        cold = cold[:-1]
    elif damage == "nan":
        hot[3] = np.nan
    else:
        cold = cold[::-1]
    with pytest.raises(ModelError):
        model.TrimFit.fit(cold, hot, np.resize(cold, 32) - 0.7e-3)


def test_no_sources_fails():
    with pytest.raises(ModelError):
        model.draw_offsets([], TEMPS, 10, np.random.default_rng(1))
    with pytest.raises(ModelError):
        model.group_sigmas([], 27.0)


@pytest.mark.parametrize("values", [(-1e-3, 1.0, 1.0, 1.0), (1e-3, np.nan, 1.0, 1.0), (1e-3, 1.0, np.inf, 1.0),
                                    (1e-3, 1.0, 1.0, "garbled"), (None, 1.0, 1.0, 1.0)])
def test_garbled_source_fails(values):
    print(f"building a source from {values}")
    with pytest.raises(ModelError):
        model.MismatchSource("bad", "bad", *values)


def test_unknown_part_fails():
    with pytest.raises(ModelError):
        model.draw_offsets([ptat_source("a", "bias", 1e-3, 1.0)], TEMPS, 10, np.random.default_rng(1), part="tail")


@pytest.mark.parametrize("plus, minus, step", [([1.0, 2.0], [1.0], 1e-3), ([1.0, np.nan], [1.0, 2.0], 1e-3),
                                                ([1.0], [0.9], 0.0), ([1.0, 2.0], [0.9, 1.9], [1e-3, -1e-3])])
def test_garbled_difference_fails(plus, minus, step):
    with pytest.raises(ModelError):
        model.central_difference(plus, minus, step)


def test_empty_worst_fails():
    with pytest.raises(ModelError):
        model.worst_sample([])
    with pytest.raises(ModelError):
        model.worst_sample([3.0, np.nan])


# Noise integration

GRID = np.logspace(1, 5, 81)


def test_white_noise_integrates_over_the_band():
    density = np.full(GRID.size, 100e-9)
    expected = 100e-9 * np.sqrt(GRID[-1] - GRID[0])
    print(f"white 100 nV/rtHz from 10 Hz to 100 kHz, expected {expected * 1e6:.3f} uVrms")
    assert model.integrate_noise(GRID, density) == pytest.approx(expected, rel=1e-12)


def test_trapezoid_is_exact_for_a_power_linear_in_frequency():
    power = 1e-14 + 3e-19 * GRID
    expected = 1e-14 * (GRID[-1] - GRID[0]) + 1.5e-19 * (GRID[-1] ** 2 - GRID[0] ** 2)
    assert model.integrate_noise(GRID, np.sqrt(power)) == pytest.approx(np.sqrt(expected), rel=1e-9)
    assert model.integrate_power(GRID, power) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_integrates_to_the_log_of_the_band():
    dense = np.logspace(1, 5, 4001)
    density = np.sqrt(1e-12 / dense)
    expected = np.sqrt(1e-12 * np.log(1e4))
    assert model.integrate_noise(dense, density) == pytest.approx(expected, rel=1e-4)


BAD_SPECTRA = [
    ("empty", [], []),
    ("one point", [10.0], [1e-7]),
    ("wrong length", GRID, np.full(GRID.size - 1, 1e-7)),
    ("non-finite density", GRID, np.r_[np.full(GRID.size - 1, 1e-7), np.nan]),
    ("non-finite frequency", np.r_[GRID[:-1], np.inf], np.full(GRID.size, 1e-7)),
    ("unsorted", GRID[::-1], np.full(GRID.size, 1e-7)),
    ("repeated frequency", np.r_[GRID[:1], GRID[:-1]], np.full(GRID.size, 1e-7)),
    ("zero frequency", np.r_[0.0, GRID[1:]], np.full(GRID.size, 1e-7)),
    ("negative frequency", np.r_[-10.0, GRID[1:]], np.full(GRID.size, 1e-7)),
    ("negative density", GRID, np.r_[-1e-7, np.full(GRID.size - 1, 1e-7)]),
    ("garbled", GRID, ["1e-7"] * (GRID.size - 1) + ["noise"]),
]


@pytest.mark.parametrize("label, frequencies, density", BAD_SPECTRA, ids=[case[0] for case in BAD_SPECTRA])
def test_bad_spectrum_fails(label, frequencies, density):
    print(f"integrating a spectrum that is {label}")
    with pytest.raises(ModelError):
        model.integrate_noise(frequencies, density)


def test_grids_must_agree():
    assert np.array_equal(model.common_grid([GRID, GRID.copy()]), GRID)
    with pytest.raises(ModelError):
        model.common_grid([GRID, GRID[:-1]])
    with pytest.raises(ModelError):
        model.common_grid([GRID, GRID * 1.001])
    with pytest.raises(ModelError):
        model.common_grid([])


# Bias lines and the chain

def correlated_lines(scale):
    """Densities of a = s + n1, b = scale s + n2 and a - b, with s, n1 and n2 independent."""
    common, first, second = 4e-14, 1e-14, 2e-14
    densities = (np.sqrt(common + first), np.sqrt(scale ** 2 * common + second),
                 np.sqrt((1 - scale) ** 2 * common + first + second))
    return [np.full(GRID.size, value) for value in densities], scale * common


@pytest.mark.parametrize("scale", [0.5, -0.5, 2.0])
def test_cross_density_of_correlated_lines(scale):
    (first, second, difference), expected = correlated_lines(scale)
    print(f"second line carries {scale} times the common source, expected cross density {expected:.3g} V^2/Hz")
    cross = model.cross_density(GRID, first, second, difference)
    assert cross == pytest.approx(np.full(GRID.size, expected), rel=1e-9)


def test_cross_density_above_full_correlation_fails():
    line = np.full(GRID.size, 1e-7)
    assert model.cross_density(GRID, line, line, np.zeros(GRID.size)) == pytest.approx(line ** 2)
    with pytest.raises(ModelError):
        model.cross_density(GRID, line, line * 0.5, np.zeros(GRID.size))
    with pytest.raises(ModelError):
        model.cross_density(GRID, line, line, line * 2.5)


def test_bias_matrix_holds_powers_and_cross_density():
    (first, second, difference), expected = correlated_lines(-0.5)
    bias = model.BiasNoise.from_densities(GRID, {"pbias": first, "pcas": second}, {("pbias", "pcas"): difference})
    assert bias.lines == ("pbias", "pcas")
    assert bias.matrix[:, 0, 0] == pytest.approx(first ** 2)
    assert bias.matrix[:, 1, 1] == pytest.approx(second ** 2)
    assert bias.matrix[:, 0, 1] == pytest.approx(np.full(GRID.size, expected))
    assert bias.matrix[:, 1, 0] == pytest.approx(np.full(GRID.size, expected))


def test_bias_matrix_refuses_unknown_lines():
    line = np.full(GRID.size, 1e-7)
    with pytest.raises(ModelError):
        model.BiasNoise.from_densities(GRID, {})
    with pytest.raises(ModelError):
        model.BiasNoise.from_densities(GRID, {"pbias": line}, {("pbias", "kick"): line})
    with pytest.raises(ModelError):
        model.BiasNoise.from_densities(GRID, {"pbias": line[:-1]})


def flat(value):
    return np.full(GRID.size, value, dtype=complex)


def one_line_bias(density=1e-6):
    return model.BiasNoise.from_densities(GRID, {"pbias": np.full(GRID.size, density)})


def quiet_block(name, transfer, gain=None, own=0.0):
    return model.NoiseBlock(name, np.full(GRID.size, own), {"pbias": flat(transfer)},
                            None if gain is None else flat(gain))


def test_bias_transfers_add_as_amplitudes():
    same = model.chain_noise(one_line_bias(), [quiet_block("first", 0.1), quiet_block("second", 0.1, 1.0)])
    opposite = model.chain_noise(one_line_bias(), [quiet_block("first", 0.1), quiet_block("second", -0.1, 1.0)])
    print(f"equal transfers give {same.density[0] * 1e9:.1f} nV/rtHz, opposite ones {opposite.density[0] * 1e9:.3f}")
    assert same.density == pytest.approx(np.full(GRID.size, 0.2e-6), rel=1e-12)
    assert opposite.density == pytest.approx(np.zeros(GRID.size), abs=1e-15)


def test_bias_transfer_in_quadrature_phase():
    blocks = [quiet_block("first", 0.3), quiet_block("second", 0.4j, 1.0)]
    assert model.chain_noise(one_line_bias(), blocks).density[0] == pytest.approx(0.5e-6, rel=1e-12)


def test_upstream_bias_passes_the_later_gains():
    blocks = [quiet_block("first", 0.1), quiet_block("second", 0.0, 2.0), quiet_block("third", 0.05, -3.0)]
    budget = model.chain_noise(one_line_bias(), blocks)
    assert budget.density[0] == pytest.approx(abs(0.1 * 2.0 * -3.0 + 0.05) * 1e-6, rel=1e-12)


def test_own_noise_adds_as_power_through_the_later_gains():
    blocks = [quiet_block("first", 0.0, own=30e-9), quiet_block("second", 0.0, 2.0, own=40e-9),
              quiet_block("third", 0.0, 0.5j, own=10e-9)]
    budget = model.chain_noise(one_line_bias(), blocks)
    parts = {name: np.sqrt(power[0]) for name, power in budget.parts.items()}
    assert parts["first"] == pytest.approx(30e-9, rel=1e-12)
    assert parts["second"] == pytest.approx(20e-9, rel=1e-12)
    assert parts["third"] == pytest.approx(10e-9, rel=1e-12)
    assert budget.density[0] == pytest.approx(np.sqrt(30 ** 2 + 20 ** 2 + 10 ** 2) * 1e-9, rel=1e-12)
    shares = budget.shares()
    assert sum(shares.values()) == pytest.approx(100.0)
    assert shares["first"] == pytest.approx(100 * 900 / 1400, rel=1e-9)
    assert shares[model.BIAS_PART] == pytest.approx(0.0, abs=1e-12)
    assert budget.rms("second") == pytest.approx(20e-9 * np.sqrt(GRID[-1] - GRID[0]), rel=1e-9)


@pytest.mark.parametrize("correlation", [0.8, -0.8])
def test_two_correlated_lines(correlation):
    density = np.full(GRID.size, 1e-6)
    difference = np.full(GRID.size, np.sqrt(2 * (1 - correlation)) * 1e-6)
    bias = model.BiasNoise.from_densities(GRID, {"pbias": density, "pcas": density}, {("pbias", "pcas"): difference})
    block = model.NoiseBlock("stage", np.zeros(GRID.size), {"pbias": flat(1.0), "pcas": flat(1.0)})
    budget = model.chain_noise(bias, [block])
    assert budget.density[0] == pytest.approx(np.sqrt(2 + 2 * correlation) * 1e-6, rel=1e-9)


def test_broken_chain_fails():
    bias = one_line_bias()
    with pytest.raises(ModelError):
        model.chain_noise(bias, [])
    with pytest.raises(ModelError):
        model.chain_noise(bias, [quiet_block("first", 0.1), quiet_block("second", 0.1)])
    with pytest.raises(ModelError):
        model.chain_noise(bias, [quiet_block("first", 0.1), quiet_block("first", 0.1, 1.0)])
    with pytest.raises(ModelError):
        model.chain_noise(bias, [model.NoiseBlock("first", np.zeros(GRID.size), {"pcas": flat(0.1)})])
    with pytest.raises(ModelError):
        model.chain_noise(bias, [model.NoiseBlock("first", np.zeros(GRID.size - 1), {"pbias": flat(0.1)})])
    with pytest.raises(ModelError):
        model.chain_noise(bias, [quiet_block("first", 0.1), quiet_block("second", np.nan, 1.0)])
    with pytest.raises(ModelError):
        model.chain_noise(bias, [quiet_block("first", 0.1, own=-1e-9)])


def test_largest_part_in_both_orders():
    shares = {"bias": 70.0, "junction": 8.0, "stage1": 12.0}
    assert model.largest_part(shares) == "bias"
    assert model.largest_part(dict(reversed(list(shares.items())))) == "bias"
    with pytest.raises(ModelError):
        model.largest_part({})
    with pytest.raises(ModelError):
        model.largest_part({"bias": np.nan})


# Comparator offset

@pytest.mark.parametrize("offset, gain", [(0.1e-3, 8.0), (-0.1e-3, 8.0), (0.25e-3, -3.0)])
def test_balance_offset_of_a_linear_preamp(offset, gain):
    differential = 1e-3
    high = gain * (differential - offset)
    low = gain * (-differential - offset)
    print(f"preamp gain {gain}, offset {offset * 1e3:+.2f} mV")
    assert model.balance_offset(high, low, differential) == pytest.approx(offset, rel=1e-9)


def test_balance_offset_refuses_garbled_points():
    with pytest.raises(ModelError):
        model.balance_offset(1e-3, 1e-3, 1e-3)
    with pytest.raises(ModelError):
        model.balance_offset(np.nan, -1e-3, 1e-3)
    with pytest.raises(ModelError):
        model.balance_offset(1e-3, -1e-3, 0.0)
    with pytest.raises(ModelError):
        model.zero_crossing(1e-3, -1.0, -1e-3, 1.0)


STEPS = 0.3e-3 - 20e-6 * np.arange(31)


@pytest.mark.parametrize("threshold", [0.05e-3, -0.11e-3])
def test_step_threshold_in_both_directions(threshold):
    outputs = np.where(STEPS > threshold, 1.2, 0.0)
    index = np.flatnonzero(STEPS > threshold)[-1]
    expected = (STEPS[index] + STEPS[index + 1]) / 2
    assert model.step_threshold(STEPS, outputs, 0.6) == pytest.approx(expected, abs=1e-15)
    assert model.step_threshold(STEPS[::-1], outputs[::-1], 0.6) == pytest.approx(expected, abs=1e-15)
    assert abs(expected - threshold) <= 10e-6


@pytest.mark.parametrize("damage", ["never", "twice", "unsorted", "short", "nan"])
def test_bad_staircase_fails(damage):
    levels, outputs = STEPS.copy(), np.where(STEPS > 0.0, 1.2, 0.0)
    if damage == "never":
        outputs[:] = 1.2
    elif damage == "twice":
        outputs[3] = 0.0
    elif damage == "unsorted":
        levels[[4, 5]] = levels[[5, 4]]
    elif damage == "short":
        outputs = outputs[:-1]
    else:
        outputs[7] = np.nan
    print(f"reading a staircase that is {damage}")
    with pytest.raises(ModelError):
        model.step_threshold(levels, outputs, 0.6)


def test_quadrature_sum():
    assert model.quadrature([3e-4, -4e-4]) == pytest.approx(5e-4, rel=1e-12)
    with pytest.raises(ModelError):
        model.quadrature([])
    with pytest.raises(ModelError):
        model.quadrature([1e-4, np.inf])
