#!/usr/bin/env bash
# Logic benches of the sequencer: Verilator bench with the model, Icarus reset test
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
if [ $# -ge 1 ]; then
    mkdir -p "$1"
    out="$(cd "$1" && pwd)"
else
    out="$root/build/logic"
    mkdir -p "$out"
fi
cd "$root"

python="${PYTHON:-python3}"
for tool in verilator iverilog vvp timeout "$python"; do
    if ! command -v "$tool" >/dev/null; then
        echo "run.sh: $tool is not on PATH" >&2
        exit 1
    fi
done

# Run a step with its output in a log, and show the log's end if it fails
step() {
    local log="$1"
    shift
    if ! "$@" >"$log" 2>&1; then
        echo "run.sh: failed: $*" >&2
        tail -n 30 "$log" >&2
        exit 1
    fi
}

# Verilator bench, warnings stop the build
rm -rf "$out/tb_sequencer"
step "$out/tb_sequencer.build.log" \
    verilator --binary --timing -Wall -j 2 --top-module tb_sequencer \
    -Mdir "$out/tb_sequencer" -o tb_sequencer \
    logic/tb_sequencer.sv rtl/abide_hold_sequencer.sv model/abide_hold_model.sv
step "$out/tb_sequencer.log" timeout 120 "$out/tb_sequencer/tb_sequencer"

# Icarus reset test
rm -f "$out/reset_test.vvp"
step "$out/reset_test.build.log" \
    iverilog -g2012 -Wall -s reset_test -o "$out/reset_test.vvp" \
    logic/reset_test.sv rtl/abide_hold_sequencer.sv
step "$out/reset_test.log" timeout 60 vvp -n "$out/reset_test.vvp"

# Icarus test of the model alone, with X and Z on its controls
step "$out/model_test.build.log" \
    iverilog -g2012 -Wall -s model_test -o "$out/model_test.vvp" logic/model_test.sv model/abide_hold_model.sv
step "$out/model_test.log" timeout 60 vvp -n "$out/model_test.vvp"

grep -h '^FAIL' "$out/tb_sequencer.log" "$out/reset_test.log" "$out/model_test.log" | head -n 20 || true
"$python" logic/failures.py "$out/tb_sequencer.log" "$out/reset_test.log" "$out/model_test.log"
