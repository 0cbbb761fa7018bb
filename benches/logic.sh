#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh    Self-checking controller bench around the loop model
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
model=$root/build/bin/pelmodel
cases=$root/tests/cases

[ -x "$model" ] || { echo "logic: $model is not built" >&2; exit 2; }
for table in model_line.dat model_line_slow.dat model_pump.dat; do
    [ -f "$cases/$table" ] || { echo "logic: $cases/$table is missing" >&2; exit 2; }
done
cd "$dir"

# The project's synthetic tables: 16 bands 9.5% apart with k_line 1.3 /V, a
# 40 uA pump, and the same line 8 times slower for the search that must fail.
# The scalars are the design's own (0.69 pF, bias start at the slow corner,
# the 5 nA leakage budget).
status=0
"$model" logic \
    --line "$cases/model_line.dat" --pump "$cases/model_pump.dat" \
    --shifted-line "$cases/model_line_slow.dat" \
    --vdd 0.7 --cloop 0.69e-12 --bias-start 100e-9 --leakage 5e-9 \
    > logic.out 2> logic.err || status=$?
cat logic.out
cat logic.err >&2

# Status 1 means that every case ran and some failed, which the failures
# figure carries. Anything else is a bench that could not run.
[ "$status" -le 1 ] || { echo "logic: pelmodel exited with $status" >&2; exit "$status"; }
grep -q '^failures = [0-9]' logic.out && grep -q '^cases = [0-9]' logic.out \
    || { echo "logic: pelmodel printed no failures or cases figure" >&2; exit 1; }
