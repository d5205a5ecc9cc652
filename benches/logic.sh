#!/bin/sh
#-------------------------------------------------------------------------------
# logic.sh  Command bench: the control register's self-checking bench in Icarus
#-------------------------------------------------------------------------------
# Run from the project's root. Compiles rtl/ctrl.sv with benches/logic_tb.sv
# into the run's folder ($SIGNOFF_DIR under signoff, else build/logic), runs
# it, and passes on its two figures:
#   failures = N        failed checks against the bench's prediction
#   reset_unknowns = N  output bits at x or z after reset, every sampled cycle
# Exits non-zero on a compile error, a vvp crash or $fatal, or a figure
# line that is missing or not a whole number: a bench that can't run fails.
set -eu

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
rm -f "$out/logic_tb.vvp" "$out/logic_tb.log"

iverilog -g2012 -Wall -o "$out/logic_tb.vvp" rtl/ctrl.sv benches/logic_tb.sv

status=0
vvp -n "$out/logic_tb.vvp" > "$out/logic_tb.log" 2>&1 || status=$?
grep -v -E '^(failures|reset_unknowns) = ' "$out/logic_tb.log" || true
if [ "$status" -ne 0 ]; then
    echo "logic.sh: vvp exited with $status" >&2
    exit 1
fi

# both figures or none
for name in failures reset_unknowns; do
    if [ "$(grep -c -E "^$name = [0-9]+\$" "$out/logic_tb.log")" -ne 1 ]; then
        echo "logic.sh: no single '$name = N' line in the bench's output" >&2
        exit 1
    fi
done
grep -E '^(failures|reset_unknowns) = [0-9]+$' "$out/logic_tb.log"
