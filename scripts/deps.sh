#!/usr/bin/env bash
# Installs what ERDON's targets use beyond the machine's EDA tools; safe to run again.
set -euo pipefail
need_tool() { command -v "$1" >/dev/null 2>&1 || { echo "deps: $1 is not on PATH; it comes with the machine's EDA tools" >&2; exit 1; }; }
for t in ngspice yosys verilator signoff; do need_tool "$t"; done
python3 -c "import numpy" 2>/dev/null || python3 -m pip install --quiet --no-cache-dir numpy
python3 -c "import pytest" 2>/dev/null || python3 -m pip install --quiet --no-cache-dir pytest
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "deps: PDK_ROOT with sky130A is needed" >&2; exit 1; }
