#!/bin/sh
set -e

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

make -s logic-bench LOGIC_OUT="$out" LOGIC_CASE=all > "$out/bench.log"
make -s logic-reset > "$out/reset.log"

grep -v ' = ' "$out/bench.log" || true
for figure in failures cases; do
    grep "^$figure = [0-9][0-9.]*$" "$out/bench.log" || { echo "logic bench printed no $figure" >&2; exit 1; }
done
grep "^reset_unknown_outputs = [0-9][0-9]*$" "$out/reset.log" || { echo "reset test printed no reset_unknown_outputs" >&2; exit 1; }
