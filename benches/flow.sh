#!/bin/sh
#-------------------------------------------------------------------------------
# flow.sh  Command bench: the control register through the stock flow
#-------------------------------------------------------------------------------
# Run from the project's root. Runs flow/run.sh in a clean folder of the
# run ($SIGNOFF_DIR under signoff, else build/flow), times the routed
# register in OpenSTA one corner at a time (flow/sta.tcl), re-runs
# benches/logic_tb.sv on the final netlist with the kit's cell models, and
# prints the figures of flow/figures.py:
#   violations = N       routing DRC + antenna violations + unrouted nets
#   setup_slack_ns = X   worst of the slow and fast corners, 5% derate
#   hold_slack_ns = X    likewise
#   gl_failures = N, gl_reset_unknowns = N   the gate-level bench
# Exits non-zero on a missing tool, a flow or STA error, a crash, or a
# report or figure line that is missing or does not parse.
set -eu

out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
root=$(pwd)

for tool in make yosys openroad sta klayout iverilog vvp python3; do
    if ! command -v "$tool" > /dev/null; then
        echo "flow.sh: $tool not found" >&2
        exit 1
    fi
done
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

work=$out/work
results=$work/results/ihp-sg13g2/ctrl/base
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rm -f "$out"/flow.log "$out"/sta_*.log "$out"/gl_*

# Flow
start=$(date +%s)
if ! sh flow/run.sh "$work" > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    echo "flow.sh: the flow failed, see $out/flow.log" >&2
    exit 1
fi
wall=$(( $(date +%s) - start ))
echo "flow wall time: $wall s"

# Timing, one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! CTRL_LIB=$liberty CTRL_NETLIST=$results/6_final.v \
         CTRL_SPEF=$results/6_final.spef CTRL_SDC=$root/flow/ctrl.sdc \
         sta -no_splash -exit flow/sta.tcl > "$out/sta_$corner.log" 2>&1; then
        tail -n 20 "$out/sta_$corner.log" >&2
        echo "flow.sh: STA at $corner failed" >&2
        exit 1
    fi
done

# Gate-level bench on the final netlist. Icarus cannot parse the models'
# 'ifnone' edge paths, all of zero delay: a copy without them is compiled.
awk '/^[ \t]*ifnone[ \t]*$/ { getline; next } { print }' \
    "$models/sg13g2_stdcell.v" > "$out/gl_cells.v"
iverilog -g2012 -o "$out/gl_tb.vvp" "$models/sg13g2_udp.v" "$out/gl_cells.v" \
    "$results/6_final.v" benches/logic_tb.sv
status=0
vvp -n "$out/gl_tb.vvp" > "$out/gl_tb.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 20 "$out/gl_tb.log" >&2
    echo "flow.sh: gate-level vvp exited with $status" >&2
    exit 1
fi
grep -v -E '^(failures|reset_unknowns) = ' "$out/gl_tb.log" || true

python3 flow/figures.py --work "$work" --sta "slow=$out/sta_slow.log" \
    --sta "fast=$out/sta_fast.log" --gl "$out/gl_tb.log" --wall "$wall"
