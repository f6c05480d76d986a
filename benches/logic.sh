#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# BUILD
# --x-initial unique lets the bench seed the flops' start values at run time. The configuration
# file makes the state register writable, so the bench can load the unused state codes.
verilator --cc --exe --build -j 2 --top-module sar_control --x-assign unique --x-initial unique \
    -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-MULTITOP -CFLAGS -O1 \
    --Mdir "$work/obj" -o logic_bench \
    "$root/benches/logic_bench.vlt" "$root/rtl/sar_control.sv" "$root/benches/logic_bench.cpp" > "$work/build.log" 2>&1 || {
    cat "$work/build.log" >&2
    echo "logic: the Verilator build failed" >&2
    exit 1
}

# RUN
"$work/obj/logic_bench" > "$work/figures.txt" 2> "$work/bench.log" || {
    cat "$work/bench.log" >&2
    echo "logic: the bench stopped" >&2
    exit 1
}
cat "$work/bench.log" >&2
grep -qE '^failures = [0-9]+$' "$work/figures.txt" && grep -qE '^cases = [0-9]+$' "$work/figures.txt" || {
    echo "logic: the bench printed no figures" >&2
    exit 1
}
cat "$work/figures.txt"
