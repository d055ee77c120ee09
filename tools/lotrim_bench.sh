#!/usr/bin/env bash
set -euo pipefail

fail() { echo "lotrim: $*" >&2; exit 1; }

root=$(pwd)
[ -f "$root/rtl/lotrim.sv" ] || fail "run from the project root"
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
cd "$SIGNOFF_DIR"

sources=("$root/rtl/txctl.sv" "$root/rtl/lotrim.sv" "$root/rtl/elmtx_ctl.sv")

# Each simulation must print its figure exactly once.
run() {
    local name=$1 figure=$2
    iverilog -g2012 -Wall -Wno-timescale -o "$name.vvp" -s "$name" "$root/tb/$name.sv" "${sources[@]}" \
        > "$name.build.log" 2>&1 || { cat "$name.build.log" >&2; fail "$name does not compile"; }
    vvp -n "$name.vvp" > "$name.log" 2>&1 || { cat "$name.log" >&2; fail "$name stopped"; }
    cat "$name.log"
    [ "$(grep -c -E "^$figure = [0-9]+$" "$name.log")" = 1 ] || fail "$name printed no single $figure"
    ! grep -q -E "^(ERROR|FATAL)" "$name.log" || fail "$name reported an error"
}

# SIMULATIONS
run lotrim_tb failures
run lotrim_reset_tb unknown_outputs
