#!/usr/bin/env python3
"""Error model bench"""

import concurrent.futures
import dataclasses
import functools
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rumtrim import decks, model, spice
from rumtrim.benchenv import BenchSetupError, Corner
from rumtrim.measure import MeasurementError
from trim import code_sources
from zero_tc import sweep_deck as top_sweep_deck

TEMPERATURE_STEP = 5
NOMINAL = 27
HOT = 125
SENSITIVITY_TEMPERATURES = (model.T_LOW, NOMINAL, HOT)
SENSITIVITY_RELTOL = 1e-6
LISTED_SOURCES = 8
NODESET_TOLERANCE = 100e-6
SAMPLES = 1000
SEED = 1
STAGES = 3
WORKERS = 3

NOISE_SWEEP = "dec 20 10 100k"
BIAS_LINES = ("pbias", "pcas")
NOISE_SOLVER = ".option sparse"

LINE_BIAS = "pbias pcas"
BLOCK_BIAS = "pbias_block pcas_block"
BIAS_SOURCES = {"pbias": "vpbias", "pcas": "vpcas"}
HELD_TOLERANCE = 0.5e-3

SEARCH_TEMPERATURE = 27
PREAMP_DEVICES = ("xmp1", "xmp2", "xmn3s", "xmn4s", "xmn3d", "xmn4d", "xmp5", "xmp6")
CROSS_DEVICE = "xmn7"
# Differential input of the two balance points, each input moving by half of it
BALANCE_INPUT = 1e-3
BALANCE_OPTIONS = ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"
SOURCE_RESISTANCE = "1k"

# Shift the cross pair well past its sigma, because the staircase resolves only its own step.
# A 2 % current factor moves the threshold about as far as 2 mV of threshold.
CROSS_SHIFTS = {"delvto": 2e-3, "factuo": 2e-2}
STAIRCASE_STEP = 20e-6
STAIRCASE_RANGE = 0.3e-3
ENABLE_US = 2.0
SETTLE_PERIODS = 4
READ_GUARD_US = 0.05

MISMATCH_LIBRARIES = ("sg13g2_moshv_mismatch.lib", "sg13g2_moslv_mismatch.lib")
HBT_MISMATCH_LIBRARY = "sg13g2_hbt_mod_mismatch.lib"
MOS_TERMS = ("delvto", "factuo", "dw", "dl")

# Steps of the altered parameters: delvto in V, factuo and the HBT area as factors.
STEPS = {"delvto": 1e-3, "factuo": 1e-2, "area": 1e-2}
# Value of each altered parameter with no mismatch
NOMINAL_VALUES = {"delvto": 0.0, "factuo": 1.0, "area": 1.0}

# Leave out the comparator. Its inputs are gates and it is powered down while VREF is measured,
# and a sweep of all its devices at tt moved VREF by less than 1 uV.
SKIPPED_CELLS = ("trim_comparator",)

# The top level's estimated route loads are the kit's parasitic capacitor, with no mismatch
ROUTE_LOAD = "cparasitic"
JUNCTION_PARAMETERS = ("as", "ad", "ps", "pd")

# Take ln(K1 K2) from the schematics, because an extracted cell loses its device and net names
SCHEMATICS = Path(__file__).resolve().parent.parent / "build" / "xschem"


# Netlist reading

def read_subcircuits(path):
    """{subcircuit: {instance: (nodes, model, parameters)}} of the cells' netlist."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1].lower(), {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            positional = [word.lower() for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current[keyword] = (positional[:-1], positional[-1], parameters)
    return cells


def schematic_cell(name):
    path = SCHEMATICS / f"{name}.spice"
    if not path.is_file():
        raise BenchSetupError(f"{path} is not built (make netlists)")
    return read_subcircuits(path)[name]


def size_um(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    value = value.strip().lower()
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


def kit_mismatch():
    """{model: {term: sigma coefficient}} of every MOS model, and the HBT's relative area sigma."""
    folder = spice.pdk_root() / "libs.tech" / "ngspice" / "models"
    terms = {}
    for library in MISMATCH_LIBRARIES:
        text = (folder / library).read_text(errors="replace")
        pattern = r"(?im)^\.param\s+sg13g2_(\w+?)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)"
        for kind, term, value in re.findall(pattern, text):
            terms.setdefault(f"sg13_{kind.lower()}", {})[term.lower()] = float(value)
    terms = {kind: found for kind, found in terms.items() if kind.endswith(("_nmos", "_pmos"))}
    if not terms or any(set(found) != set(MOS_TERMS) for found in terms.values()):
        raise spice.SimulationError("the kit's MOS mismatch parameters are incomplete")
    match = re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,",
                      (folder / HBT_MISMATCH_LIBRARY).read_text(errors="replace"), re.IGNORECASE)
    if not match:
        raise spice.SimulationError("no area mismatch of npn13G2 found in the kit")
    return terms, float(match.group(1))


def mos_sigmas(terms, width_um, length_um, multiplier=1.0):
    """Sigma of the threshold in V, and of the current factor from mobility, width and length."""
    width_um *= multiplier
    area = width_um * length_um
    threshold = terms["delvto"] / math.sqrt(area)
    factor = math.sqrt(terms["factuo"] ** 2 / area + (terms["dw"] / (width_um * 1e-6)) ** 2
                       + (terms["dl"] / (length_um * 1e-6)) ** 2)
    return threshold, factor


def mirror_devices(cell, node="mirror"):
    """The pair and every device whose gate is the mirror node."""
    chosen = [name for name, (nodes, _, _) in cell.items() if nodes[1] == node]
    return ["xm11", "xm12"] + sorted(chosen)


def log_ratio(cell, levels):
    """ln(K1 K2): K1 from the pair's W/L, K2 from the conducting widths of the two mirror sides."""
    def aspect(name):
        _, _, parameters = cell[name]
        return size_um(parameters["w"]) / size_um(parameters["l"])

    def conducting(source):
        if source in ("vss", "0"):
            return True
        switches = [nodes for nodes, _, _ in cell.values() if nodes[0] == source]
        return any(levels.get(nodes[1], False) and conducting(nodes[2]) for nodes in switches)

    diode = output = 0.0
    for name in mirror_devices(cell)[2:]:
        nodes, _, parameters = cell[name]
        if not conducting(nodes[2]):
            continue
        if nodes[0] == "mirror":
            diode += size_um(parameters["w"])
        else:
            output += size_um(parameters["w"])
    if diode <= 0 or output <= 0:
        raise spice.SimulationError("a mirror side carries no device")
    return math.log(aspect("xm12") / aspect("xm11") * diode / output)


def trim_levels(code, half=False):
    levels = {"vdd": True, "half": half, "halfb": not half}
    for bit in range(model.TRIM_BITS):
        levels[f"trim{bit}"] = bool((code >> bit) & 1)
        levels[f"trimb{bit}"] = not levels[f"trim{bit}"]
    return levels


# Block circuits

def bias_lines(corner):
    return [
        f"vvdd VDD 0 {corner.vdd:g}",
        f"vdvdd DVDD 0 {corner.dvdd:g}",
        "xbias VDD 0 pbias pcas kick pbias_cmp pcas_cmp isq_bias",
    ]


def junction_lines(corner):
    return bias_lines(corner) + [
        "xjunction VDD 0 pbias pcas vbe ctat_junction",
        "xdivider vbe vdiv 0 vdiv",
    ]


def junction_noise_lines(corner, bias=LINE_BIAS):
    """Junction and divider with stage 1 as the divider's load, which sets its noise bandwidth."""
    return bias_lines(corner) + [
        f"xjunction VDD 0 {bias} vbe ctat_junction",
        "xdivider vbe vdiv 0 vdiv",
        f"xload VDD 0 {bias} vdiv vload vload VDD ptat_stage",
    ]


def stage_lines(corner, input_expression, bias=LINE_BIAS):
    return bias_lines(corner) + [
        f"bvin vin_source 0 v = {input_expression}",
        "vinput vin vin_source 0",
        f"xstage VDD 0 {bias} vin vout vout kick ptat_stage",
        f"xload VDD 0 {bias} vout vload vload kick ptat_stage",
    ]


def trim_lines(corner, input_expression, trim_sources, bias=LINE_BIAS):
    return bias_lines(corner) + [
        f"bvin vin_source 0 v = {input_expression}",
        "vinput vin vin_source 0",
        "vtrim_pin VTRIM 0 {vztc}",
        *trim_sources,
        f"xtrim VDD 0 DVDD {bias} vin VREF VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF kick ptat_trim_stage",
        "xcomparator VDD 0 DVDD pbias_cmp pcas_cmp VREF VTRIM CMP_CLK CMP_EN CMP_OUT trim_comparator",
        "cload VREF 0 1p",
    ]


def temperature_expression(junction, divider, stage=None, extra_steps=0.0, offset=0.0):
    """Model voltage as a B-source expression of temper."""
    kelvin = f"(temper + {model.KELVIN})"
    thermal = f"({model.BOLTZMANN / model.CHARGE:.9e} * {kelvin})"
    vbe = (f"({junction.vg0:.9g} - ({junction.vg0:.9g} - {junction.vbe0:.9g}) * {kelvin} / {model.T0}"
           f" - ({junction.eta:.9g} - 1) * {thermal} * ln({kelvin} / {model.T0}))")
    dt = f"(temper - {model.T_NOMINAL})"
    ratio = " + ".join(" * ".join([f"{c:.9g}"] + [dt] * power) for power, c in enumerate(divider.coefficients))
    gap = model.SILICON_GAP * model.CHARGE / model.BOLTZMANN
    sign = "-" if divider.leakage < 0 else "+"
    ratio += f" {sign} {abs(divider.leakage):.9g} * exp(-{gap:.9g} * (1 / {kelvin} - 1 / {model.T0}))"
    expression = f"({ratio}) * {vbe}"
    if stage is not None and extra_steps:
        slope_factor = " + ".join(" * ".join([f"{c:.9g}"] + [dt] * power)
                                  for power, c in enumerate(stage.coefficients))
        expression += f" + {extra_steps:g} * ({slope_factor}) * {thermal} * {stage.log_ratio:.9g}"
    if offset:
        expression += f" + {offset:.9g}"
    return expression


# Decks

def sweep_deck(corner, title, circuit, probes, table):
    lines = decks.preamble(title, corner) + circuit + [
        ".control",
        "save " + " ".join(probes),
        f"dc temp {HOT} {model.T_LOW:g} -{TEMPERATURE_STEP}",
        f"wrdata {table} " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def code_deck(corner, title, circuit, table, temperature):
    lines = decks.preamble(title, corner, temperature) + circuit + [
        ".control",
        "save v(VREF)",
        "dc vcode 0 31 1",
        f"wrdata {table} v(VREF)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def reference_lines(corner, code=model.MIDSCALE, supply_ac=False):
    return [
        f"vvdd VDD 0 {corner.vdd:g}{' ac 1' if supply_ac else ''}",
        f"vdvdd DVDD 0 {corner.dvdd:g}",
        "vtrim_pin VTRIM 0 {vztc}",
        *decks.static_trim_sources(code, corner.dvdd),
        decks.REFERENCE,
        "cload VREF 0 1p",
    ]


def mismatch_parameters(cells, top):
    """(group, alter path, term, sigma) of every mismatch parameter of the reference.

    Devices of one cell with the same nodes, model and size are parallel units of one device.
    Each has the same sensitivity, so one of them stands for all, with its sigma scaled by the
    square root of their count. This keeps the extracted core, which lists every unit and
    merged finger group, within the bench's time.
    """
    terms, area_sigma = kit_mismatch()
    found = []
    for instance, (_, cell_name, _) in top.items():
        if cell_name in SKIPPED_CELLS or cell_name == ROUTE_LOAD:
            continue

        # Group parallel units, skip dummies whose terminals share one net
        groups = {}
        for name, (nodes, kind, parameters) in cells[cell_name].items():
            if kind in terms and len(set(nodes)) == 1:
                continue
            sizes = {key: value for key, value in parameters.items() if key not in JUNCTION_PARAMETERS}
            key = (tuple(nodes), kind, tuple(sorted(sizes.items())))
            groups.setdefault(key, []).append(name)

        for (_, kind, parameters), names in groups.items():
            parameters = dict(parameters)
            base = f"xreference.{instance}.{names[0]}"
            count = math.sqrt(len(names))
            if kind in terms:
                threshold, factor = mos_sigmas(terms[kind], size_um(parameters["w"]), size_um(parameters["l"]),
                                               float(parameters.get("m", "1")))
                found.append((instance, f"@n.{base}.n{kind}[delvto]", "delvto", threshold * count))
                found.append((instance, f"@n.{base}.n{kind}[factuo]", "factuo", factor * count))
            elif kind == "npn13g2":
                for name in names:
                    found.append((f"{instance}.{name}", f"@q.xreference.{instance}.{name}.q{kind}[area]", "area",
                                  area_sigma))
            elif kind.startswith("sg13_"):
                raise spice.SimulationError(f"{base}: no mismatch parameters for model {kind}")
    return found


def nodeset_lines(corner, temperature):
    """Node voltages of the nominal operating point, and VREF, from a run with the usual convergence aids."""
    name = f"mismatch_nominal_{temperature:g}"
    lines = decks.preamble(f"nominal operating point at {temperature:g} C", corner, temperature)
    nodesets, voltages = spice.operating_nodesets(lines + reference_lines(corner), corner.workdir, name)
    if "vref" not in voltages:
        raise spice.SimulationError(f"{name}: VREF missing from the operating point")
    return nodesets, voltages["vref"]


def sensitivity_deck(corner, temperature, nodesets, parameters):
    """Forward differences of VREF against each mismatch parameter, started from the nominal nodes.

    One step up of each parameter: a step down as well (central differences) changed the slopes by
    about 0.5 % (1.332 and 1.346 mV for 1 mV on the first bias device at slow_cold) at twice the runs.
    """
    lines = decks.preamble(f"mismatch sensitivities at {temperature:g} C", corner, temperature)
    lines += reference_lines(corner) + nodesets
    lines += [f".option reltol={SENSITIVITY_RELTOL:g}", ".control", spice.CONTINUATION_OPTRAN, "save VREF", "op",
              "let settled = v(VREF)",
              "print settled", "op", "let nominal = v(VREF)", "print nominal"]
    for index, (_, path, term, _) in enumerate(parameters):
        base = NOMINAL_VALUES[term]
        lines += [f"alter {path} = {base + STEPS[term]:g}", "op", f"let plus_{index} = v(VREF)",
                  f"print plus_{index}", f"alter {path} = {base:g}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def submit_sensitivities(pool, corner, parameters, sweep_temps, sweep_vref):
    """Sensitivity runs of the whole reference at midscale at -40, 27 and 125 C, as futures."""
    return {temperature: pool.submit(sensitivities, corner, parameters, sweep_temps, sweep_vref, temperature)
            for temperature in SENSITIVITY_TEMPERATURES}


def mismatch_sources(parameters, runs):
    slopes = {temperature: run.result() for temperature, run in runs.items()}
    return [model.MismatchSource(path, group, sigma, slopes[model.T_LOW][k], slopes[NOMINAL][k], slopes[HOT][k])
            for k, (group, path, term, sigma) in enumerate(parameters)]


def sensitivities(corner, parameters, sweep_temps, sweep_vref, temperature):
    """Slopes of VREF against every mismatch parameter at one temperature."""
    corner = dataclasses.replace(corner, workdir=corner.workdir / f"mismatch_{temperature:g}")

    # Allow one transient fallback, which the first operating point from the node sets may need when
    # cold. The later points start from a solved state. Check the first two against the downward
    # sweep to rule out a false state.
    swept = float(np.interp(temperature, sweep_temps, sweep_vref))
    nodesets, vref = nodeset_lines(corner, temperature)
    name = f"mismatch_{temperature:g}"
    log = spice.run(sensitivity_deck(corner, temperature, nodesets, parameters), corner.workdir, name)
    if len(re.findall(r"transient op started", log, re.IGNORECASE)) > 1:
        raise spice.SimulationError(f"{name}: an altered operating point needed the transient fallback")
    labels = ["settled", "nominal"] + [f"plus_{k}" for k in range(len(parameters))]
    values = spice.figures(log, labels)
    for label, found in (("plain operating point", vref), ("first run with node sets", values["settled"]),
                         ("second run with node sets", values["nominal"])):
        if abs(found - swept) > NODESET_TOLERANCE:
            raise spice.SimulationError(f"{name}: VREF {found:.6f} V from the {label}, "
                                        f"{swept:.6f} V in the temperature sweep")
    plus = [values[f"plus_{k}"] for k in range(len(parameters))]
    steps = np.array([STEPS[term] for _, _, term, _ in parameters])
    return model.forward_difference(plus, values["nominal"], steps)


def run_sweep(corner, name, text, columns):
    spice.run(text, corner.workdir, name)
    rows = spice.read_table(corner.workdir / f"{name}.dat", columns)
    temps = np.array([row[0] for row in rows])
    values = np.array([[row[2 * k + 1] for k in range(columns)] for row in rows])
    return temps, values


def run_codes(corner, name, text):
    spice.run(text, corner.workdir, name)
    rows = sorted(spice.read_table(corner.workdir / f"{name}.dat", 1))
    codes = [round(row[0]) for row in rows]
    if codes != list(range(2 ** model.TRIM_BITS)):
        raise spice.SimulationError(f"{name}: code sweep is incomplete")
    return np.array([row[1] for row in rows])


def report_sources(sources):
    """Sigma of each group at VREF, the part that the trim takes out and the part that it leaves."""
    nominal = model.group_sigmas(sources, NOMINAL, "ptat")
    total = model.total_sigma(nominal)
    rest = {temperature: model.group_sigmas(sources, temperature, "rest") for temperature in (model.T_LOW, HOT)}
    for group in sorted(nominal, key=lambda name: -nominal[name]):
        label = group.replace(".", "_")
        print(f"sigma_27c_{label}_mv = {nominal[group] * 1e3:.4f}")
        print(f"share_{label}_pct = {100 * nominal[group] ** 2 / total ** 2:.2f}")
        print(f"untrimmed_sigma_125c_{label}_mv = {rest[HOT][group] * 1e3:.4f}")
        print(f"untrimmed_sigma_m40c_{label}_mv = {rest[model.T_LOW][group] * 1e3:.4f}")
    print("largest sources at 27 C, sigma at VREF", flush=True)
    largest = sorted(sources, key=lambda source: -abs(source.sigma * source.sensitivity_nominal))[:LISTED_SOURCES]
    for source in largest:
        print(f"  {source.name}: {source.sigma * source.sensitivity_nominal * 1e3:+.3f} mV, "
              f"{source.sigma * float(source.rest(HOT)) * 1e3:+.3f} mV left at {HOT} C")
    factor_sources = [source for source in sources if source.name.endswith("[factuo]")]
    factor = model.total_sigma(model.group_sigmas(factor_sources, NOMINAL, "ptat"))
    print(f"share_current_factor_pct = {100 * factor ** 2 / total ** 2:.2f}")
    print(f"predicted_pretrim_sigma_mv = {total * 1e3:.4f}")
    print(f"untrimmed_sigma_125c_mv = {model.total_sigma(rest[HOT]) * 1e3:.4f}")
    print(f"untrimmed_sigma_m40c_mv = {model.total_sigma(rest[model.T_LOW]) * 1e3:.4f}")


# Noise

def block_noise_deck(corner, title, circuit, output, name, sources):
    """Own output noise with the bias held, then the transfer from each source to the output."""
    lines = decks.preamble(title, corner) + [NOISE_SOLVER] + circuit + [
        ".control",
        "op",
        f"let held_output = v({output})",
        "print held_output",
        f"noise v({output}) vpbias {NOISE_SWEEP}",
        "setplot noise1",
        f"wrdata {name}_own.dat onoise_spectrum",
        "alter vpbias ac = 0",
    ]
    for source in sources:
        lines += [
            f"alter {source} ac = 1",
            f"ac {NOISE_SWEEP}",
            f"let response_real = real(v({output}))",
            f"let response_imag = imag(v({output}))",
            f"wrdata {name}_{source}.dat response_real response_imag",
            f"alter {source} ac = 0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


BIAS_OUTPUTS = (("pbias", "v(xreference.pbias)"), ("pcas", "v(xreference.pcas)"),
                ("difference", "v(xreference.pbias, xreference.pcas)"))


def bias_noise_deck(corner, name):
    """Noise of the bias lines at the ports of isq_bias, loaded by the whole reference."""
    lines = decks.preamble("bias line noise in the whole reference", corner) + [NOISE_SOLVER]
    lines += reference_lines(corner, supply_ac=True) + [".control"]
    for index, (label, output) in enumerate(BIAS_OUTPUTS):
        lines += [f"noise {output} vvdd {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"wrdata {name}_{label}.dat onoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def top_noise_deck(corner, name):
    """Output noise of the whole reference at midscale with the comparator powered down."""
    lines = decks.preamble("rumtrimref output noise", corner) + [NOISE_SOLVER]
    lines += reference_lines(corner, supply_ac=True) + [
        ".control",
        f"noise v(VREF) vvdd {NOISE_SWEEP}",
        "let vn_uvrms = 1e6 * onoise_total",
        "print vn_uvrms",
        "setplot noise1",
        f"wrdata {name}.dat onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_spectrum(path):
    rows = spice.read_table(path, 1)
    return np.array([row[0] for row in rows]), np.array([row[1] for row in rows])


def read_transfer(path):
    rows = spice.read_table(path, 2)
    return np.array([row[0] for row in rows]), np.array([complex(row[1], row[3]) for row in rows])


def in_folder(corner, name):
    """The corner with a work folder of its own, because parallel runs must not share a .spiceinit."""
    return dataclasses.replace(corner, workdir=corner.workdir / name)


def run_bias_noise(corner):
    name = "noise_bias"
    corner = in_folder(corner, name)
    spice.run(bias_noise_deck(corner, name), corner.workdir, name)
    spectra = {label: read_spectrum(corner.workdir / f"{name}_{label}.dat") for label, _ in BIAS_OUTPUTS}
    frequencies = model.common_grid([grid for grid, _ in spectra.values()])
    return model.BiasNoise.from_densities(frequencies, {line: spectra[line][1] for line in BIAS_LINES},
                                          {BIAS_LINES: spectra["difference"][1]})


def run_top_noise(corner):
    name = "noise_top"
    corner = in_folder(corner, name)
    log = spice.run(top_noise_deck(corner, name), corner.workdir, name)
    total = spice.figures(log, ["vn_uvrms"])["vn_uvrms"] * 1e-6
    frequencies, density = read_spectrum(corner.workdir / f"{name}.dat")
    return total, frequencies, density


def held_bias(levels):
    """DC sources at the levels of the bias lines, with a series source in each line for its transfer."""
    # Hold the lines with sources, not large capacitors. The transient fallback of the operating
    # point cannot charge a large capacitor and leaves isq_bias in its zero-current state.
    lines = []
    for line in BIAS_LINES:
        lines += [f"vhold_{line} {line}_held 0 {levels[line]:.9g}",
                  f"{BIAS_SOURCES[line]} {line}_block {line}_held dc 0{' ac 1' if line == BIAS_LINES[0] else ''}"]
    return lines


def operating_deck(corner, title, circuit, output):
    lines = decks.preamble(title, corner) + circuit + [
        ".control",
        "op",
        *(f"let level_{line} = v({line})" for line in BIAS_LINES),
        f"let level_output = v({output})",
        *(f"print level_{line}" for line in BIAS_LINES),
        "print level_output",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_block_noise(corner, name, circuit, output, has_input=True):
    """Own noise and transfers of one block, circuit(bias) giving its lines on the named bias nets."""
    sources = [BIAS_SOURCES[line] for line in BIAS_LINES] + (["vinput"] if has_input else [])
    corner = in_folder(corner, f"noise_{name}")

    # Find the levels of the bias lines with the block on them
    labels = [f"level_{line}" for line in BIAS_LINES] + ["level_output"]
    log = spice.run(operating_deck(corner, f"{name} operating point", circuit(LINE_BIAS), output),
                    corner.workdir, f"{name}_op")
    levels = spice.figures(log, labels)

    # Hold them and check that the block keeps its operating point
    held = circuit(BLOCK_BIAS) + held_bias({line: levels[f"level_{line}"] for line in BIAS_LINES})
    log = spice.run(block_noise_deck(corner, f"{name} noise and transfers", held, output, name, sources),
                    corner.workdir, name)
    moved = spice.figures(log, ["held_output"])["held_output"] - levels["level_output"]
    if abs(moved) > HELD_TOLERANCE:
        raise spice.SimulationError(f"{name}: the held bias moved the output by {moved * 1e3:.3f} mV")

    grid, own = read_spectrum(corner.workdir / f"{name}_own.dat")
    grids, responses = [grid], {}
    for source in sources:
        grid, responses[source] = read_transfer(corner.workdir / f"{name}_{source}.dat")
        grids.append(grid)
    frequencies = model.common_grid(grids)
    block = model.NoiseBlock(name, own, {line: responses[BIAS_SOURCES[line]] for line in BIAS_LINES},
                             responses.get("vinput"))
    return frequencies, block


def report_noise(bias, blocks, top_total, top_frequencies, top_density):
    """Model noise at VREF beside the transistors', and the share of each part."""
    frequencies = model.common_grid([bias.frequencies, top_frequencies])
    budget = model.chain_noise(bias, blocks)
    model_rms = budget.rms()
    top_trapezoid = model.integrate_noise(frequencies, top_density)
    print(f"model_noise_uvrms = {model_rms * 1e6:.2f}")
    print(f"transistor_noise_uvrms = {top_total * 1e6:.2f}")
    print(f"transistor_noise_trapezoid_uvrms = {top_trapezoid * 1e6:.2f}")
    print(f"noise_model_error_pct = {100 * (model_rms / top_trapezoid - 1):.2f}")
    shares = budget.shares()
    for part, share in shares.items():
        print(f"noise_share_{part}_pct = {share:.2f}")
    print(f"largest noise part: {model.largest_part(shares)}", flush=True)

    # Repeat without pcas to show what the cascade line adds
    alone = model.BiasNoise(bias.frequencies, BIAS_LINES[:1], bias.matrix[:, :1, :1])
    pbias_only = [dataclasses.replace(block, bias={BIAS_LINES[0]: block.bias[BIAS_LINES[0]]}) for block in blocks]
    without = model.chain_noise(alone, pbias_only).rms(model.BIAS_PART)
    print(f"noise_pcas_effect_pct = {100 * (budget.rms(model.BIAS_PART) / without - 1):.3f}")
    for target in (10.0, 1e3, 1e5):
        index = int(np.argmin(np.abs(np.log(frequencies / target))))
        print(f"density_{target:g}hz_model_nv = {budget.density[index] * 1e9:.1f}")
        print(f"density_{target:g}hz_transistor_nv = {top_density[index] * 1e9:.1f}")


# Comparator offset

def comparator_lines(corner, target, clocked, staircase="0"):
    """Comparator on its own bias lines from isq_bias, both inputs near the trim target through 1 kohm."""
    period = decks.CLOCK_PERIOD_US
    if clocked:
        clock = (f"vclock clock_source 0 pulse(0 {corner.dvdd:g} {period:g}u 10n 10n "
                 f"{period / 2 - 0.01:g}u {period:g}u)")
        enable = f"venable enable_source 0 pwl(0 0 {ENABLE_US:g}u 0 {ENABLE_US + 0.01:g}u {corner.dvdd:g})"
    else:
        clock = f"vclock clock_source 0 {corner.dvdd:g}"
        enable = f"venable enable_source 0 {corner.dvdd:g}"
    return bias_lines(corner) + [
        f"vinp inp_source 0 {target:.6g}",
        f"vinn inn_base 0 {target:.6g}",
        f"vstair inn_source inn_base {staircase}",
        f"rinp inp_source inp {SOURCE_RESISTANCE}",
        f"rinn inn_source inn {SOURCE_RESISTANCE}",
        clock,
        f"rclock clock_source clk {SOURCE_RESISTANCE}",
        enable,
        f"renable enable_source en {SOURCE_RESISTANCE}",
        "xcomparator VDD 0 DVDD pbias_cmp pcas_cmp inp inn clk en out trim_comparator",
    ]


def comparator_parameters(cells):
    """(device, alter path, term, sigma) of the preamplifier and latch input devices."""
    terms, _ = kit_mismatch()
    cell = cells["trim_comparator"]
    found = []
    for device in PREAMP_DEVICES + (CROSS_DEVICE,):
        if device not in cell:
            raise BenchSetupError(f"trim_comparator has no device {device}")
        _, kind, parameters = cell[device]
        threshold, factor = mos_sigmas(terms[kind], size_um(parameters["w"]), size_um(parameters["l"]),
                                       float(parameters.get("m", "1")))
        for term, sigma in (("delvto", threshold), ("factuo", factor)):
            found.append((device, f"@n.xcomparator.{device}.n{kind}[{term}]", term, sigma))
    return found


def balance_deck(corner, temperature, target, parameters):
    """Preamplifier balance by operating points, clock high so that b1 and b2 sit on the reset switches."""
    half = BALANCE_INPUT / 2
    lines = decks.preamble(f"comparator balance at {temperature:g} C", corner, temperature)
    lines += comparator_lines(corner, target, clocked=False) + [
        BALANCE_OPTIONS,
        # Close the input switch, whose latch has no state of its own with clk and en both high
        f".nodeset v(xcomparator.conn_h)={corner.vdd:g} v(xcomparator.connb_h)=0"
        f" v(xcomparator.conn_l)={corner.dvdd:g} v(xcomparator.connb_l)=0",
        ".control",
        "op",
        "let joined_uv = 1e6 * (v(xcomparator.gp) - v(inp))",
        "print joined_uv",
    ]
    runs = [("nominal", None, None, 0.0)]
    for index, (_, path, term, sigma) in enumerate(parameters):
        base = NOMINAL_VALUES[term]
        runs += [(f"plus_{index}", path, term, base + sigma), (f"minus_{index}", path, term, base - sigma)]
    for label, path, term, value in runs:
        if path:
            lines.append(f"alter {path} = {value:.9g}")
        for side, sign in (("high", 1), ("low", -1)):
            lines += [f"alter vinp dc = {target + sign * half:.9g}", f"alter vinn dc = {target - sign * half:.9g}",
                      "op", f"let {side}_{label} = v(xcomparator.b1) - v(xcomparator.b2)", f"print {side}_{label}"]
        if path:
            lines.append(f"alter {path} = {NOMINAL_VALUES[term]:g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [label for label, _, _, _ in runs]


def staircase_levels():
    """Differential input of each step, from +range down to -range."""
    count = int(round(2 * STAIRCASE_RANGE / STAIRCASE_STEP)) + 1
    return STAIRCASE_RANGE - STAIRCASE_STEP * np.arange(count)


def staircase_deck(corner, temperature, target, path, value):
    """Clocked run with the inn step rising one step per clock, read just before each next clock."""
    period = decks.CLOCK_PERIOD_US
    levels = staircase_levels()
    points = ["0 0", f"{SETTLE_PERIODS * period:g}u 0"]
    for step, level in enumerate(levels):
        start = (SETTLE_PERIODS + step) * period
        points += [f"{start + 0.01:g}u {-level:.6g}", f"{start + period:g}u {-level:.6g}"]
    stop = (SETTLE_PERIODS + len(levels)) * period
    lines = decks.preamble(f"comparator staircase at {temperature:g} C", corner, temperature)
    lines += comparator_lines(corner, target, clocked=True, staircase=f"pwl({' '.join(points)})") + [
        ".control",
        f"alter {path} = {value:.9g}",
        "save out",
        # the clock edges are breakpoints and the step control resolves each strobe, so the step may
        # grow to 100 ns between them (the same decisions as with 20 ns steps, in 56% of the time);
        # at 250 ns one run under the bias_pair_small_area fault stopped with timestep too small
        f"tran 20n {stop:g}u 0 100n",
    ]
    for step in range(len(levels)):
        lines.append(f"meas tran out_{step} find v(out) at={(SETTLE_PERIODS + step + 1) * period - READ_GUARD_US:g}u")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), levels


def run_balance(corner, temperature, target, parameters):
    name = f"comparator_balance_{temperature:g}"
    folder = in_folder(corner, name)
    text, labels = balance_deck(folder, temperature, target, parameters)
    values = spice.figures(spice.run(text, folder.workdir, name),
                           ["joined_uv"] + [f"{side}_{label}" for label in labels for side in ("high", "low")])
    if abs(values["joined_uv"]) > 1.0:
        raise spice.SimulationError(f"{name}: the input switch is open at the operating point")
    return {label: model.balance_offset(values[f"high_{label}"], values[f"low_{label}"], BALANCE_INPUT)
            for label in labels}


def run_staircase(corner, temperature, target, path, value, label):
    name = f"comparator_{label}_{temperature:g}"
    folder = in_folder(corner, name)
    text, levels = staircase_deck(folder, temperature, target, path, value)
    log = spice.run(text, folder.workdir, name)
    values = spice.figures(log, [f"out_{step}" for step in range(len(levels))])
    return model.step_threshold(levels, [values[f"out_{step}"] for step in range(len(levels))], corner.dvdd / 2)


def submit_comparator(pool, corner, temperature, target, parameters):
    """Balance runs and clocked runs of one temperature, as futures."""
    preamp = [entry for entry in parameters if entry[0] != CROSS_DEVICE]
    cross = [entry for entry in parameters if entry[0] == CROSS_DEVICE]
    balance = pool.submit(run_balance, corner, temperature, target, preamp)
    stairs = {}
    for _, path, term, _ in cross:
        base = NOMINAL_VALUES[term]
        for sign, label in ((1, "plus"), (-1, "minus")):
            stairs[term, sign] = pool.submit(run_staircase, corner, temperature, target, path,
                                             base + sign * CROSS_SHIFTS[term], f"cross_{term}_{label}")
    return preamp, cross, balance, stairs


def comparator_offset(preamp, cross, balance, stairs):
    """Offset sigma of the comparator from its preamplifier and its cross pair, in quadrature."""
    offsets = balance.result()
    plus = [offsets[f"plus_{index}"] for index in range(len(preamp))]
    minus = [offsets[f"minus_{index}"] for index in range(len(preamp))]
    sigmas = np.array([sigma for _, _, _, sigma in preamp])
    preamp_shifts = model.central_difference(plus, minus, sigmas) * sigmas

    # Take the second cross device as equal to the first, as the pair is symmetric
    cross_shifts = []
    for _, _, term, sigma in cross:
        slope = model.central_difference([stairs[term, 1].result()], [stairs[term, -1].result()],
                                         [CROSS_SHIFTS[term]])[0]
        cross_shifts += [slope * sigma] * 2
    return offsets["nominal"], preamp_shifts, np.array(cross_shifts)


def main():
    corner = Corner.from_environment()
    target = spice.target_voltage()
    cells = read_subcircuits(corner.netlist)
    print(f"model at {corner.name}, VDD {corner.vdd:g} V, target {target:.4f} V", flush=True)

    # Fit junction and divider
    print("junction and divider over temperature", flush=True)
    temps, values = run_sweep(corner, "block_junction",
                              sweep_deck(corner, "junction and divider over temperature", junction_lines(corner),
                                         ["v(vbe)", "v(vdiv)"], "block_junction.dat"), 2)
    junction = model.JunctionFit.fit(temps, values[:, 0])
    divider = model.RatioFit.fit(temps, values[:, 0], values[:, 1])
    vdiv_27 = float(divider(model.T_NOMINAL) * junction(model.T_NOMINAL))
    print(f"vg0_v = {junction.vg0:.5f}")
    print(f"vbe0_v = {junction.vbe0:.5f}")
    print(f"eta = {junction.eta:.4f}")
    print(f"vbe_fit_residual_uv = {junction.residual * 1e6:.2f}")
    print(f"divider_ratio_27c = {divider.ratio_27c:.5f}")
    print(f"divider_fit_residual_uv = {divider.residual * 1e6:.2f}")

    # Fit one chain stage near the middle of the chain
    step_share = (target - vdiv_27) / (STAGES + 1)
    stage_input = temperature_expression(junction, divider, offset=step_share)
    stage_circuit = stage_lines(corner, stage_input)
    print("chain stage over temperature", flush=True)
    temps, values = run_sweep(corner, "block_stage",
                              sweep_deck(corner, "chain stage over temperature", stage_circuit,
                                         ["v(vin)", "v(vout)"], "block_stage.dat"), 2)
    stage_cell = schematic_cell("ptat_stage")
    stage = model.StepFit.fit(temps, values[:, 1] - values[:, 0], log_ratio(stage_cell, {}))
    print(f"stage_n0 = {stage.n0:.4f}")
    print(f"stage_n_hot = {float(stage.slope_factor(HOT)):.4f}")
    print(f"stage_n_cold = {float(stage.slope_factor(model.T_LOW)):.4f}")
    print(f"stage_step_27c_mv = {float(stage(model.T_NOMINAL)) * 1e3:.3f}")
    print(f"stage_fit_residual_uv = {stage.residual * 1e6:.2f}")

    # Fit the trim stage at midscale and its code steps
    trim_input = temperature_expression(junction, divider, stage, extra_steps=STAGES)
    trim_cell = schematic_cell("ptat_trim_stage")
    print("trim stage over temperature at midscale", flush=True)
    temps, values = run_sweep(corner, "block_trim",
                              sweep_deck(corner, "trim stage over temperature",
                                         trim_lines(corner, trim_input,
                                                    decks.static_trim_sources(model.MIDSCALE, corner.dvdd)),
                                         ["v(vin)", "v(VREF)"], "block_trim.dat"), 2)
    trim_stage = model.StepFit.fit(temps, values[:, 1] - values[:, 0],
                                   log_ratio(trim_cell, trim_levels(model.MIDSCALE)))
    print(f"trim_stage_n0 = {trim_stage.n0:.4f}")
    print(f"trim_stage_step_27c_mv = {float(trim_stage(model.T_NOMINAL)) * 1e3:.3f}")
    print(f"trim_stage_fit_residual_uv = {trim_stage.residual * 1e6:.2f}")

    sweeps = {}
    for label, temperature, half in (("cold", NOMINAL, False), ("hot", HOT, False), ("half", NOMINAL, True)):
        print(f"trim codes at {temperature} C{' with the half step' if half else ''}", flush=True)
        circuit = trim_lines(corner, trim_input, code_sources(corner.dvdd, half))
        sweeps[label] = run_codes(corner, f"block_codes_{label}",
                                  code_deck(corner, f"trim codes at {temperature} C", circuit,
                                            f"block_codes_{label}.dat", temperature))
    trim = model.TrimFit.fit(sweeps["cold"], sweeps["hot"], sweeps["half"], hot=HOT)
    print(f"trim_step_27c_mv = {trim.mean_step(model.T_NOMINAL) * 1e3:.4f}")
    print(f"trim_step_hot_mv = {trim.mean_step(HOT) * 1e3:.4f}")
    print(f"half_step_27c_mv = {float(np.mean(trim.half_drop)) * 1e3:.4f}")

    reference = model.ReferenceModel(junction, divider, (stage,) * STAGES, trim_stage, trim)
    print(f"model_vref_27c_code16_mv = {float(reference.vref(model.T_NOMINAL)) * 1e3:.3f}")
    flattest, drift = model.flattest_code(reference)
    print(f"model_flattest_code = {flattest}")
    print(f"model_flattest_drift_ppm = {drift:.3f}")
    print(f"model_flattest_vref_27c_mv = {float(reference.vref(model.T_NOMINAL, flattest)) * 1e3:.3f}")

    # Compare with the whole reference
    print("whole reference over temperature at midscale", flush=True)
    spice.run(top_sweep_deck(corner, model.MIDSCALE), corner.workdir, f"sweep_code{model.MIDSCALE}")
    rows = spice.read_table(corner.workdir / f"sweep_code{model.MIDSCALE}.dat", 1)
    top_temps, top_vref = model.clean_sweep([row[0] for row in rows], [row[1] for row in rows], "whole reference")
    agreement = model.agreement(reference, top_temps, top_vref)
    top_27 = float(np.interp(model.T_NOMINAL, top_temps, top_vref))
    print(f"transistor_vref_27c_code16_mv = {top_27 * 1e3:.3f}")
    print(f"model_offset_27c_mv = {(float(reference.vref(model.T_NOMINAL)) - top_27) * 1e3:.3f}")
    print(f"agreement_mv = {agreement * 1e3:.4f}")

    # Run the mismatch, noise and comparator benches side by side
    top = read_subcircuits(decks.TOP)["rumtrimref"]
    parameters = mismatch_parameters(cells, top)
    comparator = comparator_parameters(cells)
    # The trim runs at 27 C at every corner, so the yield takes the comparator there. The corner's own
    # temperature is printed beside it.
    comparator_temperatures = sorted({SEARCH_TEMPERATURE, corner.temp})
    stage_inputs = [temperature_expression(junction, divider, stage, extra_steps=index) for index in range(STAGES)]
    print(f"mismatch sensitivities of {len(parameters)} parameters at midscale, noise of every block, "
          f"comparator offset at {', '.join(f'{value:g}' for value in comparator_temperatures)} C", flush=True)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        sensitivity_runs = submit_sensitivities(pool, corner, parameters, top_temps, top_vref)
        comparator_runs = {temperature: submit_comparator(pool, corner, temperature, target, comparator)
                           for temperature in comparator_temperatures}
        top_noise = pool.submit(run_top_noise, corner)
        bias_noise = pool.submit(run_bias_noise, corner)
        block_runs = [pool.submit(run_block_noise, corner, "junction",
                                  functools.partial(junction_noise_lines, corner), "vdiv", has_input=False)]
        for index, expression in enumerate(stage_inputs):
            block_runs.append(pool.submit(run_block_noise, corner, f"stage{index + 1}",
                                          functools.partial(stage_lines, corner, expression), "vout"))
        trim_sources = decks.static_trim_sources(model.MIDSCALE, corner.dvdd)
        block_runs.append(pool.submit(run_block_noise, corner, "trim_stage",
                                      functools.partial(trim_lines, corner, trim_input, trim_sources), "VREF"))

        # Compare the noise of the model with the transistors
        print("noise at VREF, 10 Hz to 100 kHz, midscale", flush=True)
        bias = bias_noise.result()
        blocks = []
        for run in block_runs:
            frequencies, block = run.result()
            model.common_grid([bias.frequencies, frequencies])
            blocks.append(block)
        report_noise(bias, blocks, *top_noise.result())

        # Sum the comparator offset of each temperature
        offsets = {}
        for temperature, runs in comparator_runs.items():
            systematic, preamp_shifts, cross_shifts = comparator_offset(*runs)
            offsets[temperature] = model.quadrature(np.r_[preamp_shifts, cross_shifts])
            label = "" if temperature == SEARCH_TEMPERATURE else "_corner_temp"
            print(f"comparator_systematic_offset{label}_mv = {systematic * 1e3:.4f}")
            print(f"comparator_preamp_sigma{label}_mv = {model.quadrature(preamp_shifts) * 1e3:.4f}")
            print(f"comparator_cross_pair_sigma{label}_mv = {model.quadrature(cross_shifts) * 1e3:.4f}")
            print(f"comparator_offset_sigma{label}_mv = {offsets[temperature] * 1e3:.4f}")
        comparator_sigma = offsets[SEARCH_TEMPERATURE]

        sources = mismatch_sources(parameters, sensitivity_runs)
    print(f"mismatch_parameters = {len(sources)}")
    report_sources(sources)

    # Trim the mismatch samples with the comparator offset at the search temperature
    print(f"trim yield over {SAMPLES} samples, seed {SEED}", flush=True)
    result = model.trim_yield(reference, sources, target, comparator_sigma, samples=SAMPLES, seed=SEED)
    print(f"pretrim_sigma_mv = {result.pretrim_sigma * 1e3:.4f}")
    print(f"code_min = {int(result.codes.min())}")
    print(f"code_max = {int(result.codes.max())}")
    print(f"worst_drift_ppm = {result.worst_drift:.3f}")
    print(f"median_drift_ppm = {float(np.median(result.drifts)):.3f}")
    print(f"yield_pct = {result.yield_pct:.2f}")

    # Repeat the yield with the model's own zero-TC VREF as the tester's target
    flattest_target = float(reference.vref(model.T_NOMINAL, flattest))
    again = model.trim_yield(reference, sources, flattest_target, comparator_sigma, samples=SAMPLES, seed=SEED)
    print(f"yield_at_flattest_target_pct = {again.yield_pct:.2f}")
    print(f"worst_drift_at_flattest_target_ppm = {again.worst_drift:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, BenchSetupError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
