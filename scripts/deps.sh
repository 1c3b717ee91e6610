#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# deps.sh: what ERDON's targets need beyond the machine's EDA tools; safe to run again
# ----------------------------------------------------------------------------------------------
set -euo pipefail
need_tool() { command -v "$1" >/dev/null 2>&1 || { echo "deps: $1 is not on PATH; it comes with the machine's EDA tools" >&2; exit 1; }; }
for t in ngspice yosys verilator iverilog vvp openroad magic signoff make; do need_tool "$t"; done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "deps: PDK_ROOT with sky130A is needed" >&2; exit 1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "deps: the stock flow (ORFS) is needed under FLOW_HOME" >&2; exit 1; }

# numpy and pytest for the python3 on PATH, which the sign-off's blm bench also runs;
# matplotlib for the datasheet's plots (make plots).
# A distribution's own Python refuses pip (PEP 668, externally managed), so take its packages.
missing=()
python3 -c "import numpy" 2>/dev/null || missing+=(numpy)
python3 -c "import pytest" 2>/dev/null || missing+=(pytest)
python3 -c "import matplotlib" 2>/dev/null || missing+=(matplotlib)
[ ${#missing[@]} -eq 0 ] && exit 0
if python3 -m pip install --quiet --no-cache-dir "${missing[@]}" 2>/dev/null; then
  :
elif command -v apt-get >/dev/null 2>&1; then
  sudo=""; [ "$(id -u)" -eq 0 ] || sudo="sudo"
  pkgs=(); for m in "${missing[@]}"; do pkgs+=("python3-$m"); done
  $sudo apt-get update -qq && $sudo apt-get install -y -qq "${pkgs[@]}"
else
  echo "deps: python3 lacks ${missing[*]}, pip refused and there is no apt-get" >&2; exit 1
fi
for m in "${missing[@]}"; do
  python3 -c "import $m" 2>/dev/null || { echo "deps: $m still missing for $(command -v python3)" >&2; exit 1; }
done
