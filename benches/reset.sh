#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"

iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" "$root/rtl/sar_control.sv" "$root/benches/reset_tb.sv" \
    > "$work/build.log" 2>&1 || { cat "$work/build.log" >&2; echo "reset: iverilog failed" >&2; exit 1; }
vvp -n "$work/reset_tb.vvp" > "$work/run.log" 2>&1 || { cat "$work/run.log" >&2; echo "reset: vvp failed" >&2; exit 1; }

figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$work/run.log" | tail -n 1
}

# A test that saw no X before a reset could not have seen one after it.
for name in unknown_bits checked_bits wrong_bits unknown_before_reset unknown_cleared states_reset; do
    [ -n "$(figure $name)" ] || { cat "$work/run.log" >&2; echo "reset: $name was not printed" >&2; exit 1; }
done
if [ "$(figure unknown_before_reset)" -eq 0 ] || [ "$(figure unknown_cleared)" -eq 0 ]; then
    echo "reset: the test saw no unknown output before a reset, so it cannot see one after it" >&2
    exit 1
fi
if [ "$(figure states_reset)" -ne 8 ]; then
    echo "reset: rst_n was asserted in $(figure states_reset) of the 8 state codes" >&2
    exit 1
fi

grep '^FAIL' "$work/run.log" >&2 || true
for name in unknown_bits checked_bits wrong_bits unknown_before_reset unknown_cleared states_reset; do
    echo "$name = $(figure $name)"
done
