#!/bin/bash
# Logic bench: every scenario of the loop model at typical parameters

set -u
cd "$(dirname "$0")/../.." || exit 1

PARAMS=tests/cases/model_tt.params
MODEL=${LOGIC_BENCH_MODEL:-build/model/loop_model}
OUT=${SIGNOFF_DIR:-build/model}
LOG=$OUT/logic_bench.log
SCENARIOS="cold_start band_override conventional lanes reference_loss stopped_reference
register_write relock drift reset_locked near_integer double_write conventional_write
conventional_reference_loss conventional_relock cal_slow cal_fast cal_no_divider cal_int_word"

# Build from source when anything changed
if ! make -s model; then
    echo "FATAL logic bench: the model does not build"
    exit 1
fi
mkdir -p "$OUT"

# A run over two minutes has hung, because all of it takes about a second
timeout 120 "$MODEL" +params="$PARAMS" +run=scenarios > "$LOG" 2>&1
status=$?
if [ $status -ne 0 ]; then
    tail -20 "$LOG"
    echo "FATAL logic bench: the model exited with $status"
    exit 1
fi

grep -E '^(ASSERT FAIL|  )' "$LOG"
missing=0
for name in $SCENARIOS; do
    line=$(grep -E "^(PASS|FAIL) scenario $name( |$)" "$LOG")
    if [ -z "$line" ]; then
        echo "FAIL scenario $name: no result"
        missing=$((missing + 1))
    else
        echo "$line"
    fi
done

figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$LOG"
}
invariants=$(figure invariant_failures)
scenarios=$(figure scenario_failures)
if [ -z "$invariants" ] || [ -z "$scenarios" ]; then
    echo "FATAL logic bench: the model printed no failure counts"
    exit 1
fi

echo "invariant_failures = $invariants"
echo "scenario_failures = $scenarios"
echo "failures = $((invariants + scenarios + missing))"
