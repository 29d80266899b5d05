"""Error model of the reference"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit

from .measure import MeasurementError, box_drift_ppm

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_NOMINAL = 27.0
T0 = T_NOMINAL + KELVIN
T_LOW = -40.0
T_HIGH = 125.0
TRIM_BITS = 5
MIDSCALE = 16
DRIFT_LIMIT_PPM = 75.0
MIN_POINTS = 8


class ModelError(MeasurementError):
    """A sweep that cannot be fitted, or a fit that did not converge."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def clean_sweep(temps_c, values, name, low=T_LOW, high=T_HIGH, points=MIN_POINTS):
    """Temperature sweep sorted upwards; refuses short, non-finite or narrow sweeps."""
    temps = np.asarray(temps_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.shape != values.shape[:1]:
        raise ModelError(f"{name}: temperatures and values differ in length")
    if temps.size < points:
        raise ModelError(f"{name}: {temps.size} points, at least {points} needed")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise ModelError(f"{name}: non-finite value in the sweep")
    order = np.argsort(temps)
    temps, values = temps[order], values[order]
    if np.any(np.diff(temps) <= 0):
        raise ModelError(f"{name}: a temperature appears twice")
    if temps[0] > low + 1e-6 or temps[-1] < high - 1e-6:
        raise ModelError(f"{name}: sweep {temps[0]:g} to {temps[-1]:g} C does not cover {low:g} to {high:g} C")
    return temps, values


# Junction

def vbe_equation(temp_c, vg0, vbe0, eta):
    """VBE(T) = VG0 - (VG0 - VBE0) T/T0 - (eta - 1) phi_t ln(T/T0)"""
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    return vg0 - (vg0 - vbe0) * kelvin / T0 - (eta - 1) * thermal_voltage(temp_c) * np.log(kelvin / T0)


@dataclass(frozen=True)
class JunctionFit:
    vg0: float
    vbe0: float
    eta: float
    residual: float

    @classmethod
    def fit(cls, temps_c, vbe):
        temps, vbe = clean_sweep(temps_c, vbe, "vbe")
        start = (1.2, float(np.interp(T_NOMINAL, temps, vbe)), 3.0)
        try:
            params, _ = curve_fit(vbe_equation, temps, vbe, p0=start)
        except (RuntimeError, ValueError) as exc:
            raise ModelError(f"vbe: fit failed ({exc})") from exc
        if not np.all(np.isfinite(params)):
            raise ModelError("vbe: fit gave non-finite parameters")
        residual = float(np.max(np.abs(vbe_equation(temps, *params) - vbe)))
        return cls(*(float(p) for p in params), residual)

    def __call__(self, temp_c):
        return vbe_equation(temp_c, self.vg0, self.vbe0, self.eta)


# Divider ratio

SILICON_GAP = 1.12


def leakage_shape(temp_c, gap=SILICON_GAP):
    """exp(-Eg/k (1/T - 1/T0)): junction leakage relative to its value at 27 C."""
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    return np.exp(-gap * CHARGE / BOLTZMANN * (1.0 / kelvin - 1.0 / T0))


@dataclass(frozen=True)
class RatioFit:
    """r(T) = r0 + r1 (T - 27) + r2 (T - 27)^2 + r3 (T - 27)^3 + a exp(-Eg/k (1/T - 1/T0))

    The last term follows the divider's well leakage, which a polynomial cannot follow at 125 C.
    """

    coefficients: tuple
    residual: float
    leakage: float = 0.0

    @classmethod
    def fit(cls, temps_c, vin, vout, order=3):
        temps, vin = clean_sweep(temps_c, vin, "divider input")
        _, vout = clean_sweep(temps_c, vout, "divider output")
        if np.any(vin <= 0):
            raise ModelError("divider: input is not positive")
        ratio = vout / vin
        design = np.column_stack([(temps - T_NOMINAL) ** power for power in range(order + 1)]
                                 + [leakage_shape(temps)])
        solution, *_ = np.linalg.lstsq(design, ratio, rcond=None)
        if not np.all(np.isfinite(solution)):
            raise ModelError("divider: fit gave non-finite parameters")
        residual = float(np.max(np.abs(design @ solution - ratio) * vin))
        return cls(tuple(float(c) for c in solution[:-1]), residual, float(solution[-1]))

    @property
    def ratio_27c(self):
        return float(self(T_NOMINAL))

    def __call__(self, temp_c):
        temp_c = np.asarray(temp_c, dtype=float)
        return (np.polynomial.polynomial.polyval(temp_c - T_NOMINAL, self.coefficients)
                + self.leakage * leakage_shape(temp_c))


# PTAT step of one pair

@dataclass(frozen=True)
class StepFit:
    """dV(T) = n(T) phi_t ln(K1 K2), with n(T) = n0 + n1 (T - 27) + n2 (T - 27)^2"""

    coefficients: tuple
    log_ratio: float
    residual: float

    @classmethod
    def fit(cls, temps_c, step, log_ratio, order=2):
        temps, step = clean_sweep(temps_c, step, "step")
        if not log_ratio > 0:
            raise ModelError("step: ln(K1 K2) must be positive")
        scale = thermal_voltage(temps) * log_ratio
        design = np.column_stack([scale * (temps - T_NOMINAL) ** power for power in range(order + 1)])
        coefficients, *_ = np.linalg.lstsq(design, step, rcond=None)
        residual = float(np.max(np.abs(design @ coefficients - step)))
        return cls(tuple(float(c) for c in coefficients), float(log_ratio), residual)

    @property
    def n0(self):
        return self.coefficients[0]

    def slope_factor(self, temp_c):
        return np.polynomial.polynomial.polyval(np.asarray(temp_c, dtype=float) - T_NOMINAL, self.coefficients)

    def __call__(self, temp_c):
        return self.slope_factor(temp_c) * thermal_voltage(temp_c) * self.log_ratio


# Trim step

@dataclass(frozen=True)
class TrimFit:
    """dV_trim(T, code) - dV_trim(T, 16) = phi_t (a_code + b_code (T - 27)), from code sweeps at two temperatures"""

    slope_terms: np.ndarray
    bend_terms: np.ndarray
    half_drop: np.ndarray
    hot: float

    @classmethod
    def fit(cls, cold_sweep, hot_sweep, half_sweep, hot=T_HIGH):
        sweeps = []
        for name, sweep in (("trim 27 C", cold_sweep), ("trim hot", hot_sweep), ("trim half", half_sweep)):
            sweep = np.asarray(sweep, dtype=float)
            if sweep.shape != (2 ** TRIM_BITS,) or not np.all(np.isfinite(sweep)):
                raise ModelError(f"{name}: expected {2 ** TRIM_BITS} finite values")
            sweeps.append(sweep)
        cold, hot_values, half = sweeps
        if np.any(np.diff(cold) <= 0) or np.any(np.diff(hot_values) <= 0):
            raise ModelError("trim: VREF does not rise with code")
        slope = (cold - cold[MIDSCALE]) / thermal_voltage(T_NOMINAL)
        bend = ((hot_values - hot_values[MIDSCALE]) / thermal_voltage(hot) - slope) / (hot - T_NOMINAL)
        return cls(slope, bend, cold - half, float(hot))

    def __call__(self, temp_c, code):
        temp_c = np.asarray(temp_c, dtype=float)
        return thermal_voltage(temp_c) * (self.slope_terms[code] + self.bend_terms[code] * (temp_c - T_NOMINAL))

    def mean_step(self, temp_c):
        return float((self(temp_c, 2 ** TRIM_BITS - 1) - self(temp_c, 0)) / (2 ** TRIM_BITS - 1))


# Whole reference

@dataclass(frozen=True)
class ReferenceModel:
    """VREF(T, code) = r(T) VBE(T) + sum_i n_i(T) phi_t ln(K1 K2_i) + dV_trim(T, code)"""

    junction: JunctionFit
    divider: RatioFit
    stages: tuple
    trim_stage: StepFit
    trim: TrimFit

    def vref(self, temp_c, code=MIDSCALE):
        temp_c = np.asarray(temp_c, dtype=float)
        total = self.divider(temp_c) * self.junction(temp_c)
        for stage in self.stages:
            total = total + stage(temp_c)
        return total + self.trim_stage(temp_c) + self.trim(temp_c, code)


def flattest_code(reference, step=1.0):
    """Code with the smallest box drift, without mismatch."""
    temps = np.arange(T_LOW, T_HIGH + step / 2, step)
    drifts = [box_drift_ppm(temps, reference.vref(temps, code)) for code in range(2 ** TRIM_BITS)]
    best = int(np.argmin(drifts))
    return best, float(drifts[best])


def change_from_nominal(temps_c, vref):
    temps, vref = clean_sweep(temps_c, vref, "vref")
    return temps, vref - np.interp(T_NOMINAL, temps, vref)


def agreement(reference, temps_c, vref_transistors, code=MIDSCALE):
    """Worst absolute difference between model and transistors in VREF change from 27 C."""
    temps, measured = change_from_nominal(temps_c, vref_transistors)
    predicted = reference.vref(temps, code) - reference.vref(T_NOMINAL, code)
    inside = (temps >= T_LOW - 1e-9) & (temps <= T_HIGH + 1e-9)
    return float(np.max(np.abs(predicted - measured)[inside]))


# Mismatch

def central_difference(plus, minus, step):
    """Slopes from runs at +step and -step of each parameter."""
    plus, minus, step = (np.asarray(values, dtype=float) for values in (plus, minus, step))
    if not np.all(step > 0):
        raise ModelError("difference: the step must be positive")
    if plus.shape != minus.shape or not (np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise ModelError("difference: runs differ in shape or hold a non-finite value")
    return (plus - minus) / (2 * step)


def forward_difference(plus, nominal, step):
    """Slopes from one run at +step of each parameter against the nominal run."""
    plus, step = (np.asarray(values, dtype=float) for values in (plus, step))
    if not np.all(step > 0):
        raise ModelError("difference: the step must be positive")
    if plus.shape != step.shape or not (np.all(np.isfinite(plus)) and np.isfinite(nominal)):
        raise ModelError("difference: runs differ in shape or hold a non-finite value")
    return (plus - nominal) / step


def lagrange_rest(temp_c, cold, hot, low=T_LOW, high=T_HIGH):
    """Parabola that is zero at 27 C and takes the given values at the two ends."""
    temp_c = np.asarray(temp_c, dtype=float)
    return (cold * (temp_c - T_NOMINAL) * (temp_c - high) / ((low - T_NOMINAL) * (low - high))
            + hot * (temp_c - T_NOMINAL) * (temp_c - low) / ((high - T_NOMINAL) * (high - low)))


@dataclass(frozen=True)
class MismatchSource:
    """One random parameter of one device: its sigma and VREF's sensitivity to it at -40, 27 and 125 C."""

    name: str
    group: str
    sigma: float
    sensitivity_cold: float
    sensitivity_nominal: float
    sensitivity_hot: float

    def __post_init__(self):
        try:
            values = np.array([self.sigma, self.sensitivity_cold, self.sensitivity_nominal, self.sensitivity_hot],
                              dtype=float)
        except (TypeError, ValueError) as exc:
            raise ModelError(f"{self.name}: unreadable sigma or sensitivity") from exc
        if not np.all(np.isfinite(values)) or values[0] < 0:
            raise ModelError(f"{self.name}: sigma must be finite and not negative, sensitivities finite")

    def ptat(self, temp_c):
        """Part proportional to absolute temperature, which the trim takes out."""
        return self.sensitivity_nominal * (np.asarray(temp_c, dtype=float) + KELVIN) / T0

    def rest(self, temp_c):
        """Part that the trim leaves, zero at 27 C."""
        cold = self.sensitivity_cold - float(self.ptat(T_LOW))
        hot = self.sensitivity_hot - float(self.ptat(T_HIGH))
        return lagrange_rest(temp_c, cold, hot)

    def sensitivity(self, temp_c):
        return self.ptat(temp_c) + self.rest(temp_c)


PARTS = ("ptat", "rest", "all")


def source_sensitivities(sources, temps_c, part="all"):
    """Matrix of sensitivities, shape (sources, temperatures)."""
    if not sources:
        raise ModelError("mismatch: no source to draw")
    if part not in PARTS:
        raise ModelError(f"mismatch: part is one of {', '.join(PARTS)}")
    method = {"ptat": "ptat", "rest": "rest", "all": "sensitivity"}[part]
    return np.array([np.broadcast_to(getattr(source, method)(temps_c), np.shape(temps_c)) for source in sources])


def draw_offsets(sources, temps_c, samples, rng, part="all"):
    """VREF offset of each sample at each temperature, shape (samples, temperatures)."""
    sensitivity = source_sensitivities(sources, temps_c, part)
    sigma = np.array([source.sigma for source in sources])
    shifts = rng.standard_normal((samples, len(sources))) * sigma
    return shifts @ sensitivity


def group_sigmas(sources, temp_c, part="all"):
    """{group: VREF sigma} of one part at one temperature, from the sum of variances."""
    sensitivity = source_sensitivities(sources, np.array([temp_c], dtype=float), part)[:, 0]
    groups = {}
    for source, slope in zip(sources, sensitivity):
        groups[source.group] = groups.get(source.group, 0.0) + (source.sigma * slope) ** 2
    return {group: float(np.sqrt(variance)) for group, variance in groups.items()}


def total_sigma(sigmas):
    return float(np.sqrt(sum(value ** 2 for value in sigmas.values())))


def offsets_at(offsets, temps_c, temp_c):
    column = np.flatnonzero(np.isclose(temps_c, temp_c))
    if column.size != 1:
        raise ModelError(f"offsets: {temp_c:g} C is not on the grid")
    return offsets[:, column[0]]


# Trim search

def search_code(vref_at_27, half_drop, target, comparator_offset):
    """SAR from the MSB down with the half-step segment moved; a bit is cleared when VREF is above VTRIM."""
    code = 0
    for bit in range(TRIM_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if vref_at_27[trial] - half_drop[trial] <= target + comparator_offset:
            code = trial
    return code


@dataclass(frozen=True)
class YieldResult:
    yield_pct: float
    drifts: np.ndarray
    codes: np.ndarray
    pretrim_sigma: float
    worst_index: int

    @property
    def worst_drift(self):
        return float(self.drifts[self.worst_index])


def worst_sample(drifts):
    """Index of the largest drift; the first of equal values."""
    drifts = np.asarray(drifts, dtype=float)
    if drifts.ndim != 1 or drifts.size == 0 or not np.all(np.isfinite(drifts)):
        raise ModelError("worst: empty or non-finite list of drifts")
    return int(np.argmax(drifts))


def trim_yield(reference, sources, target, comparator_sigma, samples=1000, seed=1, step=1.0,
               limit=DRIFT_LIMIT_PPM):
    """Share of trimmed mismatch samples whose box drift meets the limit."""
    rng = np.random.default_rng(seed)
    temps = np.arange(T_LOW, T_HIGH + step / 2, step)
    codes = np.arange(2 ** TRIM_BITS)
    nominal = np.array([reference.vref(temps, code) for code in codes])
    nominal_27 = np.array([float(reference.vref(T_NOMINAL, code)) for code in codes])
    offsets = draw_offsets(sources, temps, samples, rng)
    offsets_27 = offsets_at(offsets, temps, T_NOMINAL)
    comparator = rng.standard_normal(samples) * comparator_sigma

    chosen = np.empty(samples, dtype=int)
    drifts = np.empty(samples)
    for index in range(samples):
        code = search_code(nominal_27 + offsets_27[index], reference.trim.half_drop, target, comparator[index])
        chosen[index] = code
        drifts[index] = box_drift_ppm(temps, nominal[code] + offsets[index])
    passed = np.count_nonzero(drifts <= limit)
    return YieldResult(100.0 * passed / samples, drifts, chosen, float(np.std(offsets_27)), worst_sample(drifts))



# Noise

def noise_grid(frequencies):
    """Frequencies of a noise or AC run: at least two, finite, positive and rising."""
    try:
        frequencies = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ModelError("noise: unreadable frequency") from exc
    if frequencies.ndim != 1 or frequencies.size < 2:
        raise ModelError("noise: at least two frequencies needed")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ModelError("noise: frequencies must be finite and positive")
    if np.any(np.diff(frequencies) <= 0):
        raise ModelError("noise: frequencies must rise")
    return frequencies


def on_grid(frequencies, values, name, kind=float):
    """Values of one spectrum or transfer, one per frequency."""
    try:
        values = np.asarray(values, dtype=kind)
    except (TypeError, ValueError) as exc:
        raise ModelError(f"{name}: unreadable value") from exc
    if values.shape != frequencies.shape:
        raise ModelError(f"{name}: {values.size} values for {frequencies.size} frequencies")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: non-finite value")
    return values


def common_grid(grids):
    """The one frequency grid shared by several runs."""
    if not grids:
        raise ModelError("noise: no frequency grid")
    first = noise_grid(grids[0])
    for grid in grids[1:]:
        grid = noise_grid(grid)
        if grid.shape != first.shape or not np.allclose(grid, first, rtol=1e-9, atol=0):
            raise ModelError("noise: runs differ in their frequencies")
    return first


def density_on_grid(frequencies, density, name):
    density = on_grid(frequencies, density, name)
    if np.any(density < 0):
        raise ModelError(f"{name}: negative noise density")
    return density


def integrate_noise(frequencies, density):
    """RMS voltage of a density in V/sqrt(Hz), by the trapezoid rule on its square."""
    frequencies = noise_grid(frequencies)
    density = density_on_grid(frequencies, density, "density")
    return float(np.sqrt(np.trapezoid(density ** 2, frequencies)))


def integrate_power(frequencies, power):
    """Mean square voltage of a power density in V^2/Hz, by the trapezoid rule."""
    frequencies = noise_grid(frequencies)
    power = density_on_grid(frequencies, power, "power density")
    return float(np.trapezoid(power, frequencies))


def cross_density(frequencies, first, second, difference):
    """Cross spectral density of two nodes from the densities of each and of their difference.

    This gives the real part only. The imaginary part is taken as zero, which holds while
    both nodes follow their common sources without a phase lag of their own.
    """
    frequencies = noise_grid(frequencies)
    first, second, difference = (density_on_grid(frequencies, values, name) for values, name in
                                 ((first, "first node"), (second, "second node"), (difference, "difference")))
    cross = (first ** 2 + second ** 2 - difference ** 2) / 2
    if np.any(np.abs(cross) > first * second * (1 + 1e-6) + 1e-300):
        raise ModelError("cross density: correlation above one")
    return cross


@dataclass(frozen=True)
class BiasNoise:
    """Noise of the bias lines: a density for each and the cross density of every pair."""

    frequencies: np.ndarray
    lines: tuple
    matrix: np.ndarray

    @classmethod
    def from_densities(cls, frequencies, densities, differences=None):
        """densities: {line: V/sqrt(Hz)}; differences: {(line, line): density of their difference}."""
        frequencies = noise_grid(frequencies)
        if not densities:
            raise ModelError("bias noise: no line")
        lines = tuple(densities)
        matrix = np.zeros((frequencies.size, len(lines), len(lines)))
        for index, line in enumerate(lines):
            matrix[:, index, index] = density_on_grid(frequencies, densities[line], line) ** 2
        for (first, second), difference in (differences or {}).items():
            if first not in lines or second not in lines or first == second:
                raise ModelError(f"bias noise: no pair of lines {first} and {second}")
            row, column = lines.index(first), lines.index(second)
            cross = cross_density(frequencies, densities[first], densities[second], difference)
            matrix[:, row, column] = matrix[:, column, row] = cross
        return cls(frequencies, lines, matrix)


@dataclass(frozen=True)
class NoiseBlock:
    """One block of the chain at its output.

    own: density with the bias lines held quiet, V/sqrt(Hz)
    bias: {line: complex transfer from the bias line to the output}
    gain: complex transfer from the block's input to its output, None for the first block
    """

    name: str
    own: np.ndarray
    bias: dict
    gain: np.ndarray = None


@dataclass(frozen=True)
class NoiseBudget:
    """Output noise of the chain: the bias part and the own part of every block, each in V^2/Hz."""

    frequencies: np.ndarray
    parts: dict

    @property
    def power(self):
        return sum(self.parts.values())

    @property
    def density(self):
        return np.sqrt(self.power)

    def rms(self, part=None):
        power = self.power if part is None else self.parts[part]
        return float(np.sqrt(integrate_power(self.frequencies, power)))

    def shares(self):
        """{part: percent of the output's mean square}"""
        total = integrate_power(self.frequencies, self.power)
        if total <= 0:
            raise ModelError("noise: the chain has no noise")
        return {name: 100.0 * integrate_power(self.frequencies, power) / total for name, power in self.parts.items()}


BIAS_PART = "bias"


def chain_noise(bias, blocks):
    """Output noise of blocks in a chain, from the first block to the output.

    Each block's own noise reaches the output through the gains of the blocks after it and
    adds as power. The bias lines feed every block from the same sources, so their transfers
    add as amplitudes before the bias densities are applied.
    """
    frequencies = bias.frequencies
    if not blocks:
        raise ModelError("noise: no block in the chain")
    names = [block.name for block in blocks]
    if len(set(names)) != len(names) or BIAS_PART in names:
        raise ModelError("noise: block names must differ from each other and from the bias part")

    # Gain from each block's output to the chain's output
    downstream = [np.ones(frequencies.size, dtype=complex)]
    for block in reversed(blocks[1:]):
        if block.gain is None:
            raise ModelError(f"{block.name}: no gain from its input")
        downstream.insert(0, downstream[0] * on_grid(frequencies, block.gain, f"{block.name} gain", complex))

    # Sum the bias transfers as amplitudes, the own noise as power
    transfer = np.zeros((frequencies.size, len(bias.lines)), dtype=complex)
    parts = {}
    for block, gain in zip(blocks, downstream):
        if set(block.bias) != set(bias.lines):
            raise ModelError(f"{block.name}: transfers from {sorted(block.bias)}, bias lines {list(bias.lines)}")
        for index, line in enumerate(bias.lines):
            transfer[:, index] += on_grid(frequencies, block.bias[line], f"{block.name} from {line}", complex) * gain
        own = density_on_grid(frequencies, block.own, f"{block.name} own noise")
        parts[block.name] = own ** 2 * np.abs(gain) ** 2
    coherent = np.einsum("fi,fij,fj->f", transfer.conj(), bias.matrix, transfer).real
    parts = {BIAS_PART: np.maximum(coherent, 0.0), **parts}
    return NoiseBudget(frequencies, parts)


def largest_part(shares):
    """Name of the largest share; the first of equal values."""
    if not shares:
        raise ModelError("noise: no share to compare")
    values = np.array(list(shares.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError("noise: non-finite share")
    return list(shares)[int(np.argmax(values))]


# Comparator offset

def zero_crossing(low_input, low_output, high_input, high_output):
    """Input at which the straight line through two operating points crosses zero output."""
    values = np.array([low_input, low_output, high_input, high_output], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError("balance: non-finite operating point")
    if high_input <= low_input:
        raise ModelError("balance: the second input must be the higher")
    if high_output == low_output:
        raise ModelError("balance: the output does not move with the input")
    return float(low_input - low_output * (high_input - low_input) / (high_output - low_output))


def balance_offset(high_output, low_output, differential):
    """Input offset from the outputs at a differential input of +differential and -differential."""
    if not differential > 0:
        raise ModelError("balance: the differential input must be positive")
    return zero_crossing(-differential, low_output, differential, high_output)


def step_threshold(levels, outputs, logic_level):
    """Input where a clocked comparator's output changes, midway between the two steps around it.

    The levels must be monotonic and the output must change exactly once.
    """
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or levels.shape != outputs.shape:
        raise ModelError("staircase: levels and outputs differ in length or are too few")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(outputs)) and np.isfinite(logic_level)):
        raise ModelError("staircase: non-finite level or output")
    steps = np.diff(levels)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ModelError("staircase: the input levels are not monotonic")
    changes = np.flatnonzero(np.diff(outputs > logic_level))
    if changes.size != 1:
        raise ModelError(f"staircase: the output changes {changes.size} times, once expected")
    index = changes[0]
    return float((levels[index] + levels[index + 1]) / 2)


def quadrature(values):
    """Root of the sum of squares."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("quadrature: empty or non-finite list")
    return float(np.sqrt(np.sum(values ** 2)))
