#!/usr/bin/env python3
"""SAR logic through the stock OpenROAD flow, then timing at slow and fast corners"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
CORNERS = {
    "slow": PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def run(command, log, **kwargs):
    print("running " + " ".join(str(word) for word in command), flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, timeout=1800, **kwargs)
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed, see {log}")
    return Path(log).read_text()


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    environment = dict(os.environ, RUMTRIM_ROOT=str(ROOT), TMPDIR="/tmp", NUM_CORES="2")

    # Run the stock flow from RTL to the routed GDS
    run(["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}"],
        work / "flow.log", cwd=work, env=environment)
    results = work / "results" / "ihp-sg13g2" / "sar_trim" / "base"
    route = json.loads((work / "logs" / "ihp-sg13g2" / "sar_trim" / "base" / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in route:
        sys.exit("the router's report has no DRC count")
    antenna = re.findall(r"Found (\d+) net violations", (work / "logs" / "ihp-sg13g2" / "sar_trim" / "base" /
                                                          "5_2_route.log").read_text())
    if not antenna:
        sys.exit("the router's log has no antenna count")
    violations = int(route["detailedroute__route__drc_errors"]) + int(antenna[-1])

    # Time each corner alone, with a 5% derate
    slacks = {}
    for corner, library in CORNERS.items():
        log = run(["openroad", "-exit", "-no_init", ROOT / "flow" / "sta.tcl"], work / f"sta_{corner}.log",
                  env=dict(environment, RESULTS_DIR=str(results), CORNER_LIB=str(library)))
        found = {name: re.findall(rf"^{name} = (-?[\d.]+)$", log, re.MULTILINE) for name in ("setup_slack_ns", "hold_slack_ns")}
        if any(len(values) != 1 for values in found.values()):
            sys.exit(f"{corner}: slack lines missing from {work / f'sta_{corner}.log'}")
        slacks[corner] = min(float(found["setup_slack_ns"][0]), float(found["hold_slack_ns"][0]))
        print(f"setup_slack_{corner}_ns = {found['setup_slack_ns'][0]}")
        print(f"hold_slack_{corner}_ns = {found['hold_slack_ns'][0]}")

    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
