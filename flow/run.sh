#!/usr/bin/env bash
set -euo pipefail

fail() { echo "flow: $*" >&2; exit 1; }

root=$(pwd)
[ -f "$root/rtl/elmtx_ctl.sv" ] || fail "run from the project root"
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in make yosys openroad sta python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

work="$SIGNOFF_DIR/orfs"
results="$work/results/ihp-sg13g2/elmtx_ctl/base"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
export LOGIC_ROOT="$root"
( cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" finish ) > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log" >&2; fail "the flow stopped (log in $work/flow.log)"; }
for file in 6_final.v 6_final.sdc 6_final.spef 6_final.odb; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# SIGN-OFF TIMING
# One Liberty corner is loaded at a time.
export LOGIC_RESULTS="$results"
for corner in slow fast; do
    case $corner in
        slow) export LOGIC_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) export LOGIC_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    sta -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/sta_$corner.log" >&2; fail "OpenSTA failed at the $corner corner"; }
done

# FIGURES
python3 "$root/flow/figures.py" "$work"
