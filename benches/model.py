#!/usr/bin/env python3
"""Error model bench"""

import concurrent.futures
import dataclasses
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

# Offset sigma of the trim comparator, from its own offset bench at tt on the schematic.
COMPARATOR_SIGMA = 0.252e-3

MISMATCH_LIBRARIES = ("sg13g2_moshv_mismatch.lib", "sg13g2_moslv_mismatch.lib")
HBT_MISMATCH_LIBRARY = "sg13g2_hbt_mod_mismatch.lib"
MOS_TERMS = ("delvto", "factuo", "dw", "dl")

# Steps of the altered parameters: delvto in V, factuo and the HBT area as factors.
STEPS = {"delvto": 1e-3, "factuo": 1e-2, "area": 1e-2}

# Leave out the comparator. Its inputs are gates and it is powered down while VREF is measured,
# and a sweep of all its devices at tt moved VREF by less than 1 uV.
SKIPPED_CELLS = ("trim_comparator",)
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


def stage_lines(corner, input_expression):
    return bias_lines(corner) + [
        f"bvin vin 0 v = {input_expression}",
        "xstage VDD 0 pbias pcas vin vout vout kick ptat_stage",
        "xload VDD 0 pbias pcas vout vload vload kick ptat_stage",
    ]


def trim_lines(corner, input_expression, trim_sources):
    return bias_lines(corner) + [
        f"bvin vin 0 v = {input_expression}",
        "vtrim_pin VTRIM 0 {vztc}",
        *trim_sources,
        "xtrim VDD 0 DVDD pbias pcas vin VREF VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF kick ptat_trim_stage",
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


def reference_lines(corner, code=model.MIDSCALE):
    return [
        f"vvdd VDD 0 {corner.vdd:g}",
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
        if cell_name in SKIPPED_CELLS:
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
    lines += reference_lines(corner) + [".control", "op", "print all", ".endc", ".end", ""]
    log = spice.run("\n".join(lines), corner.workdir, name)
    nodesets, vref = [], None
    for match in re.finditer(rf"^(\S+) = ({spice.NUMBER})$", log, re.MULTILINE):
        node, value = match.groups()
        if node == "vref":
            vref = float(value)
        if "#" not in node and not node.startswith(("n.", "q.")):
            nodesets.append(f".nodeset v({node})={value}")
    if vref is None:
        raise spice.SimulationError(f"{name}: VREF missing from the operating point")
    return nodesets, vref


def sensitivity_deck(corner, temperature, nodesets, parameters):
    """Central differences of VREF against each mismatch parameter, started from the nominal nodes."""
    lines = decks.preamble(f"mismatch sensitivities at {temperature:g} C", corner, temperature)
    lines += reference_lines(corner) + nodesets
    lines += [f".option reltol={SENSITIVITY_RELTOL:g}", ".control", "save VREF", "op", "let settled = v(VREF)",
              "print settled", "op", "let nominal = v(VREF)", "print nominal"]
    for index, (_, path, term, _) in enumerate(parameters):
        base = 0.0 if term == "delvto" else 1.0
        for sign, label in ((1, "plus"), (-1, "minus")):
            lines += [f"alter {path} = {base + sign * STEPS[term]:g}", "op", f"let {label}_{index} = v(VREF)",
                      f"print {label}_{index}"]
        lines.append(f"alter {path} = {base:g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_sources(corner, parameters, sweep_temps, sweep_vref):
    """Mismatch sources of the whole reference at midscale, with sensitivities at -40, 27 and 125 C."""
    # Run the three temperatures side by side, each in a folder of its own
    with concurrent.futures.ThreadPoolExecutor(len(SENSITIVITY_TEMPERATURES)) as pool:
        runs = {temperature: pool.submit(sensitivities, corner, parameters, sweep_temps, sweep_vref, temperature)
                for temperature in SENSITIVITY_TEMPERATURES}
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
    labels = ["settled", "nominal"] + [f"{label}_{k}" for k in range(len(parameters))
                                       for label in ("plus", "minus")]
    values = spice.figures(log, labels)
    for label, found in (("plain operating point", vref), ("first run with node sets", values["settled"]),
                         ("second run with node sets", values["nominal"])):
        if abs(found - swept) > NODESET_TOLERANCE:
            raise spice.SimulationError(f"{name}: VREF {found:.6f} V from the {label}, "
                                        f"{swept:.6f} V in the temperature sweep")
    plus = [values[f"plus_{k}"] for k in range(len(parameters))]
    minus = [values[f"minus_{k}"] for k in range(len(parameters))]
    steps = np.array([STEPS[term] for _, _, term, _ in parameters])
    return model.central_difference(plus, minus, steps)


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

    # Measure the mismatch sensitivities of the whole reference
    top = read_subcircuits(decks.TOP)["rumtrimref"]
    parameters = mismatch_parameters(cells, top)
    print(f"mismatch sensitivities of {len(parameters)} parameters at midscale", flush=True)
    sources = measure_sources(corner, parameters, top_temps, top_vref)
    print(f"mismatch_parameters = {len(sources)}")
    report_sources(sources)

    # Trim the mismatch samples
    print(f"trim yield over {SAMPLES} samples, seed {SEED}", flush=True)
    result = model.trim_yield(reference, sources, target, COMPARATOR_SIGMA, samples=SAMPLES, seed=SEED)
    print(f"pretrim_sigma_mv = {result.pretrim_sigma * 1e3:.4f}")
    print(f"code_min = {int(result.codes.min())}")
    print(f"code_max = {int(result.codes.max())}")
    print(f"worst_drift_ppm = {result.worst_drift:.3f}")
    print(f"median_drift_ppm = {float(np.median(result.drifts)):.3f}")
    print(f"yield_pct = {result.yield_pct:.2f}")

    # Repeat the yield with the model's own zero-TC VREF as the tester's target
    flattest_target = float(reference.vref(model.T_NOMINAL, flattest))
    again = model.trim_yield(reference, sources, flattest_target, COMPARATOR_SIGMA, samples=SAMPLES, seed=SEED)
    print(f"yield_at_flattest_target_pct = {again.yield_pct:.2f}")
    print(f"worst_drift_at_flattest_target_ppm = {again.worst_drift:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, BenchSetupError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
