#!/usr/bin/env bash
# The row-model bench and the reset test of macula_cal in Icarus. Each prints its figure, and
# the script fails when either cannot be built or does not run to its end.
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

out=${SIGNOFF_DIR:-build/logic}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
kit=("$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v")
mkdir -p "$out"

build() {
    local name=$1
    shift
    if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" "${kit[@]}" > "$out/$name.compile" 2>&1; then
        cat "$out/$name.compile" >&2
        echo "logic: $name does not compile" >&2
        exit 1
    fi
}

run() {
    local name=$1 figure=$2
    vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
    cat "$out/$name.log"
    grep -q "^$figure = [0-9]*\$" "$out/$name.log" || { echo "logic: $name ended without $figure" >&2; exit 1; }
}

build row_tb tests/logic/macula_row_tb.sv model/macula_row_model.sv model/macula_pixel_model.sv rtl/macula_cal.sv
build reset_tb tests/logic/macula_cal_reset_tb.sv rtl/macula_cal.sv

run row_tb failures
run reset_tb reset_unknowns
