#!/usr/bin/env python3
"""SAR logic bench and reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_trim.sv"
BENCHES = {"sar_trim_tb": ("checks", "failures"), "sar_trim_reset_tb": ("unknown_outputs",)}


def run(command, workdir):
    print("running " + " ".join(str(word) for word in command), flush=True)
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    for bench, names in BENCHES.items():
        run(["iverilog", "-g2012", "-I", ROOT / "tb", "-o", bench, RTL, ROOT / "tb" / f"{bench}.sv"], workdir)
        log = run(["vvp", "-n", bench], workdir)
        (workdir / f"{bench}.log").write_text(log)
        for name in names:
            found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
            if len(found) != 1:
                sys.exit(f"{bench}: expected one '{name} = N' line, found {len(found)}")
            print(f"{name} = {found[0]}")


if __name__ == "__main__":
    main()
