#!/usr/bin/env bash
# Logic bench: estimator cases on the real-number pipe, the reset test and
# the d_cosim smoke deck. Prints failures and unknown_outputs.
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"
cd "$work" || exit 1

rtl=("$repo"/rtl/pipe_align.sv "$repo"/rtl/gap_correct.sv "$repo"/rtl/gap_estimator.sv "$repo"/rtl/pipe_digital.sv)

for tool in iverilog vvp ngspice python3; do
    command -v "$tool" >/dev/null || { echo "logic.sh: $tool not found" >&2; exit 1; }
done

build() {
    local output=$1
    shift
    iverilog -g2012 -o "$output" "$@" >"$output.log" 2>&1 || { cat "$output.log" >&2; exit 1; }
}

build logic_tb.vvp -s logic_tb "$repo"/tests/sv/logic_tb.sv "$repo"/model/pipe_model.sv "${rtl[@]}"
build reset_tb.vvp -s reset_tb "$repo"/tests/sv/reset_tb.sv "${rtl[@]}"
build pipe_cosim.vvp -s pipe_cosim "${rtl[@]}" "$repo"/rtl/pipe_cosim.sv

# two halves of the cases side by side, about a minute each
vvp -n logic_tb.vvp +case=converge_1775,dark,one_sided,patch >cases_a.log 2>&1 &
first=$!
vvp -n logic_tb.vvp +case=converge_1785,two_level,reset >cases_b.log 2>&1
wait "$first"
vvp -n reset_tb.vvp >reset.log 2>&1

# d_cosim smoke deck with the design gaps
printf '%s\n' 359.272 169.956 79.525 36.690 16.614 7.332 3.117 1.249 0.450 >gaps.txt
rm -f codes.txt
ngspice -b "$repo"/benches/cosim_smoke.sp >smoke.log 2>&1
PYTHONPATH="$repo" python3 - >smoke_check.log 2>&1 <<'PY'
import numpy as np
from measure.correction import correct

rows = np.loadtxt("codes.txt", comments="#", ndmin=2)
periods = [3, 5, 7, 11, 13, 17, 19, 23, 29, 31]
sample = np.rint((rows[:, 1] - 30.1) / 50).astype(int)
decisions = np.array([[int(n % p < (p + 1) // 2) for p in periods] for n in sample])
raw = decisions @ (2 ** np.arange(9, -1, -1))
codes, _ = correct(raw, np.loadtxt("gaps.txt"))
wrong = int((raw != rows[:, 2]).sum() + (codes != rows[:, 3]).sum())
print(f"smoke samples = {len(rows)}")
print(f"smoke mismatches = {wrong}")
PY

failures=0
for log in cases_a.log cases_b.log; do
    count=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")
    [ -n "$count" ] || { echo "logic.sh: no result in $work/$log" >&2; exit 1; }
    failures=$((failures + count))
done

samples=$(sed -n 's/^smoke samples = \([0-9]*\)$/\1/p' smoke_check.log)
mismatches=$(sed -n 's/^smoke mismatches = \([0-9]*\)$/\1/p' smoke_check.log)
if [ -z "$samples" ] || [ "$samples" -lt 250 ] || [ "$mismatches" != 0 ]; then
    failures=$((failures + 1))
fi

unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' reset.log)
[ -n "$unknown" ] || { echo "logic.sh: no result in $work/reset.log" >&2; exit 1; }

echo "failures = $failures"
echo "unknown_outputs = $unknown"
