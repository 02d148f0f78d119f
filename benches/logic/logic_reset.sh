#!/bin/bash
# Reset test of the logic: builds tests/logic_reset_tb.sv with Icarus and prints unknown_outputs
set -u

cd "$(dirname "$0")/../.."
run_dir="${SIGNOFF_DIR:-build/logic_reset}"
mkdir -p "$run_dir"

if ! iverilog -g2012 -Wall -s logic_reset_tb -o "$run_dir/logic_reset.vvp" rtl/*.sv tests/logic_reset_tb.sv \
        > "$run_dir/iverilog.log" 2>&1; then
    cat "$run_dir/iverilog.log"
    echo "FAIL logic_reset: the test does not build"
    exit 1
fi

# A hung simulation is a failure, not a pass
status=0
timeout 240 vvp -n "$run_dir/logic_reset.vvp" > "$run_dir/vvp.log" 2>&1 || status=$?
cat "$run_dir/vvp.log"
if [ "$status" -ne 0 ]; then
    echo "FAIL logic_reset: vvp exited with status $status"
    exit 1
fi

if ! grep -Eq '^unknown_outputs = [0-9]+$' "$run_dir/vvp.log"; then
    echo "FAIL logic_reset: no unknown_outputs line"
    exit 1
fi
