#!/usr/bin/env bash
# Logic bench: estimator cases on the real-number pipe at three gains
# (Verilator), the reset test (Icarus) and the d_cosim smoke deck.
# Prints failures and unknown_outputs.
set -u

repo=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"
cd "$work" || exit 1

rtl=("$repo"/rtl/pipe_align.sv "$repo"/rtl/gap_correct.sv "$repo"/rtl/gap_estimator.sv "$repo"/rtl/pipe_digital.sv)
gains=(1.775 1.780 1.785)

for tool in verilator iverilog vvp ngspice python3; do
    command -v "$tool" >/dev/null || { echo "logic.sh: $tool not found" >&2; exit 1; }
done

build_icarus() {
    local output=$1
    shift
    iverilog -g2012 -o "$output" "$@" >"$output.log" 2>&1 || { cat "$output.log" >&2; exit 1; }
}

# Icarus takes over twenty times as long for the estimator cases, so they run
# in Verilator; the reset test stays in Icarus, which keeps unknown values
verilator --binary --timing -O2 -j 1 -Wno-fatal -Wno-lint -Wno-style --top-module logic_tb \
    -Mdir logic_tb "$repo"/tests/sv/logic_tb.sv "$repo"/model/pipe_model.sv "${rtl[@]}" \
    >verilator.log 2>&1 || { tail -40 verilator.log >&2; exit 1; }
build_icarus reset_tb.vvp -s reset_tb "$repo"/tests/sv/reset_tb.sv "${rtl[@]}"
build_icarus pipe_cosim.vvp -s pipe_cosim "${rtl[@]}" "$repo"/rtl/pipe_cosim.sv

for gain in "${gains[@]}"; do
    (cd "$repo" && "$work"/logic_tb/Vlogic_tb +gain="$gain" +scenes="$repo"/tests/cases) >"cases_$gain.log" 2>&1
done
vvp -n reset_tb.vvp >reset.log 2>&1

# d_cosim smoke deck with the design gaps at G = 1.775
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
for gain in "${gains[@]}"; do
    log=cases_$gain.log
    count=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")
    [ -n "$count" ] || { echo "logic.sh: no result in $work/$log" >&2; tail -5 "$log" >&2; exit 1; }
    failures=$((failures + count))
    grep '^result ' "$log"
    grep '^missed at ' "$log"
done

samples=$(sed -n 's/^smoke samples = \([0-9]*\)$/\1/p' smoke_check.log)
mismatches=$(sed -n 's/^smoke mismatches = \([0-9]*\)$/\1/p' smoke_check.log)
if [ -z "$samples" ] || [ "$samples" -lt 250 ] || [ "$mismatches" != 0 ]; then
    echo "missed: d_cosim smoke deck (${samples:-no} samples, ${mismatches:-no} comparison)"
    failures=$((failures + 1))
fi

unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' reset.log)
[ -n "$unknown" ] || { echo "logic.sh: no result in $work/reset.log" >&2; exit 1; }

echo "failures = $failures"
echo "unknown_outputs = $unknown"
