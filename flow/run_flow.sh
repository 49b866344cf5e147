#!/usr/bin/env bash
# The kit's stock OpenROAD flow on macula_cal, run in build/flow, and its violations and worst
# slack at the slow and fast corners.
set -euo pipefail

# CPU time of the tools this script ran, for the report after signoff
# times runs in this shell, since a pipe would give a subshell's own figures.
report_time() {
    local record
    record=$(mktemp)
    times > "$record"
    awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
        printf "Total command time (seconds) = %.3f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$record"
    rm -f "$record"
}
trap report_time EXIT

root=$(pwd)
work=$root/build/flow

for tool in yosys openroad klayout; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME does not hold the stock flow" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
cd "$work"
export MACULA_ROOT=$root

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 OR_SEED=1 > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "flow: the stock flow failed, its log is build/flow/flow.log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

openroad -exit -no_init "$root/flow/report.tcl" > report.log 2>&1 || { cat report.log >&2; exit 1; }
cat report.log
