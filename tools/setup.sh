#!/usr/bin/env bash
# Installs what the project uses beyond the machine's EDA tools: Python packages for the measurement
# code, its tests and the datasheet's plots. Fails if a tool the benches call is missing.
set -euo pipefail
for tool in ngspice xschem magic signoff python3 iverilog vvp yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME" ] || { echo "setup: FLOW_HOME does not point at the OpenROAD flow" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }
python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
