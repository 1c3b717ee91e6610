#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# run.sh: erdon_cal through the kit's stock OpenROAD flow (ORFS, sky130hd), then its figures
# ----------------------------------------------------------------------------------------------
# Usage (from the repository's root): bash flow/run.sh [WORK_DIR]
# The flow's work goes under WORK_DIR, by default $SIGNOFF_DIR/flow (the sign-off's run folder).
# Prints violations, slack_slow_ns, slack_fast_ns (lower of setup and hold, 5 % derate, one
# corner's Liberty loaded at a time), cells and area_um2; exits non-zero if a step fails or a
# report is missing or unread.
set -euo pipefail

work=${1:-${SIGNOFF_DIR:?usage: flow/run.sh WORK_DIR}/flow}
export ROOT=$PWD
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp TERM=xterm
mkdir -p "$work"
work=$(cd "$work" && pwd)
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The stock flow, from a clean work folder, on two cores
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log"; echo "error: the flow failed"; exit 1; }

res=$work/results/sky130hd/erdon_cal/base
log=$work/logs/sky130hd/erdon_cal/base

# Routing violations left (the detailed router's metrics); instances and area (final report)
python3 - "$log/5_2_route.json" "$log/6_report.json" <<'PY'
import json, sys
route, final = (json.load(open(p)) for p in sys.argv[1:])
print("violations = %d" % route["detailedroute__route__drc_errors"])
print("cells = %d" % final["finish__design__instance__count"])
print("area_um2 = %.1f" % final["finish__design__instance__area"])
PY

# Slack at each corner, on the final database and the flow's extracted parasitics
for corner in slow:ss_n40C_1v28 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    ODB=$res/6_final.odb SPEF=$res/6_final.spef SDC=$ROOT/flow/erdon_cal.sdc CORNER=$name \
        LIB=$lib/sky130_fd_sc_hd__${corner#*:}.lib \
        openroad -no_init -no_splash -exit "$ROOT/flow/slack.tcl" \
        > "$work/slack_$name.log" 2>&1 \
        || { tail -20 "$work/slack_$name.log"; echo "error: slack at $name failed"; exit 1; }
    grep -E "^slack_${name}_ns = -?[0-9.]+$" "$work/slack_$name.log" \
        || { echo "error: no slack_${name}_ns in $work/slack_$name.log"; exit 1; }
done
