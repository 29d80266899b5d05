"""ngspice runs for the command benches"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})(?:\s+(?:from|to|at)=\s*{NUMBER})*\s*$")
ERROR_LINE = re.compile(r"(^|\s)(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|failed!",
                        re.IGNORECASE)
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Let the transient fallback of the operating point run for 1 ms. The default of 10 us
# stops before the bias loop has settled at slow_cold and leaves a false state, and the
# filter bypass opens up to 606 us after the supply rises.
# Newton from the initial guess runs first (the leading 0), as in the project's configuration.
OPTRAN = "optran 0 1 1 1u 1m 0"
# Points that continue from a solved one (the steps of a DC sweep, or operating points started
# from the node sets of a solved one) need no first Newton run from the initial guess, which then
# only adds a failed run and gmin stepping to each point that needs help: 345 points of a
# sensitivity deck at slow_cold took 356 s with it, and the trim bench's code sweep at slow_cold
# 107 s against 81 s without it.
CONTINUATION_OPTRAN = "optran 1 1 1 1u 1m 0"


class SimulationError(RuntimeError):
    """ngspice failed, or a figure is missing from its log."""


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"kit not found under {root}")
    return kit


def target_voltage():
    """Zero-TC target, read from the one place that holds it."""
    text = (ROOT / "netlist" / "target.spice").read_text()
    match = re.search(rf"^\s*\.param\s+vztc\s*=\s*({NUMBER})", text, re.MULTILINE)
    if not match:
        raise SimulationError("netlist/target.spice holds no .param vztc")
    return float(match.group(1))


def write_spiceinit(workdir):
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", OPTRAN]
    for model in OSDI_MODELS:
        path = osdi / model
        if not path.is_file():
            raise SimulationError(f"missing compiled model {path}")
        lines.append(f"osdi {path}")
    (Path(workdir) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, workdir, name, timeout=1800):
    """Write and run one deck in workdir; return its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log_path = workdir / f"{name}.log"
    print(f"running {deck}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from exc
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log_path}")
    bad = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()} (see {log_path})")
    return log


def operating_nodesets(circuit_lines, workdir, name):
    """Node sets of every node voltage of the circuit's operating point, and the printed voltages.

    circuit_lines is a deck without its control section and end. The operating point may need the
    transient fallback; later analyses of the same circuit that start from these node sets do not.
    """
    log = run("\n".join(list(circuit_lines) + [".control", "op", "print all", ".endc", ".end", ""]), workdir, name)
    voltages = {}
    for match in re.finditer(rf"^(\S+) = ({NUMBER})$", log, re.MULTILINE):
        node, value = match.groups()
        if "#" not in node and not node.startswith(("n.", "q.")):
            voltages[node] = float(value)
    if not voltages:
        raise SimulationError(f"{name}: no node voltages in the operating point")
    return [f".nodeset v({node})={value:.10e}" for node, value in voltages.items()], voltages


def figures(log, names):
    """Named figures printed as 'name = value'; every name must appear exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"figure {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"figures missing from the log: {', '.join(missing)}")
    return found


def read_columns(path, count):
    """Columns of a numeric table written by ngspice wrdata, with count columns in every row."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"table {path} was not written")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise SimulationError(f"{path}: unreadable: {exc}") from exc
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError as exc:
            raise SimulationError(f"{path}:{number}: unparsed line") from exc
    if not rows or any(len(row) != count for row in rows):
        raise SimulationError(f"{path}: expected {count} columns in every row")
    return [list(column) for column in zip(*rows)]


def read_table(path, columns):
    """Numeric table written by ngspice wrdata: rows of (scale, value) pairs, columns pairs each."""
    return [list(row) for row in zip(*read_columns(path, 2 * columns))]
