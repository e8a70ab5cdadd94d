#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
[ -n "${FLOW_HOME:-}" ] || { echo "flow: ERROR \$FLOW_HOME is not set"; exit 1; }
for t in openroad yosys make; do
    command -v $t >/dev/null || { echo "flow: ERROR $t is not on PATH"; exit 1; }
done
export TMPDIR=/tmp
# four threads: the same routed result and slacks as eight, with a fifth less CPU (the flow
# shares the machine with the analog benches)
flowargs=(-f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WIEN_ROOT="$root"
          WORK_HOME="$out/work" FLOW_VARIANT=base NUM_CORES=4)
if ! make -C "$FLOW_HOME" "${flowargs[@]}" > "$out/flow.log" 2>&1; then
    echo "flow: ERROR the flow stopped; the end of its log:"; tail -20 "$out/flow.log"; exit 1
fi
res="$out/work/results/ihp-sg13g2/wien_cal/base"
logs="$out/work/logs/ihp-sg13g2/wien_cal/base"
[ -f "$res/6_final.odb" ] || { echo "flow: ERROR no 6_final.odb"; exit 1; }
[ -f "$res/6_final.spef" ] || { echo "flow: ERROR no 6_final.spef"; exit 1; }
# routing violations: the detailed router's own count in its metrics
viol=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
key = "detailedroute__route__drc_errors"
if key not in m:
    sys.exit("flow: ERROR no " + key + " in " + sys.argv[1])
print(int(m[key]))
PY
)
echo "violations = $viol"
plat="$FLOW_HOME/platforms/ihp-sg13g2/lib"
WIEN_ODB="$res/6_final.odb" WIEN_SPEF="$res/6_final.spef" WIEN_SDC="$root/flow/wien_cal.sdc" \
SLOW_LIBS="$plat/sg13g2_stdcell_slow_1p08V_125C.lib" FAST_LIBS="$plat/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$out/sta.log" 2>&1 \
    || { echo "flow: ERROR OpenSTA failed"; tail -20 "$out/sta.log"; exit 1; }
grep -E "^(corner|setup_slack_ns|hold_slack_ns)" "$out/sta.log"
grep -q "^setup_slack_ns = " "$out/sta.log" && grep -q "^hold_slack_ns = " "$out/sta.log" \
    || { echo "flow: ERROR no slack printed"; exit 1; }
