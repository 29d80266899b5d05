#!/usr/bin/env bash
# Tool set-up
set -euo pipefail

# Install missing system tools from Debian
missing=()
for pair in make:make g++:g++ ngspice:ngspice xschem:xschem iverilog:iverilog verilator:verilator python3:python3; do
  command -v "${pair%%:*}" >/dev/null 2>&1 || missing+=("${pair##*:}")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "installing ${missing[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi
command -v signoff >/dev/null || { echo "signoff is not installed; the project needs it"; exit 1; }
command -v openroad >/dev/null || { echo "openroad is not installed; the logic flow needs it"; exit 1; }
command -v magic >/dev/null || { echo "magic is not installed; the layouts need it"; exit 1; }
command -v klayout >/dev/null || { echo "klayout is not installed; DRC and the layout pictures need it"; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "the IHP SG13G2 kit is not under ${PDK_ROOT:-/opt/pdk}"; exit 1; }

# Install the Python packages that the benches and the model import
python3 -m pip install -q --disable-pip-version-check numpy scipy pytest
