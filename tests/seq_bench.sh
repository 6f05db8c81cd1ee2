#!/usr/bin/env bash
# Sequencer RTL in Icarus as a sign-off command bench: prints unknown_outputs, rtl_failures and failures.
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/tests}"
mkdir -p "$work"

# RESET TEST
iverilog -g2012 -o "$work/seq_reset_tb.vvp" "$root/tests/seq_reset_tb.sv" "$root/rtl/seq.sv"
vvp -n "$work/seq_reset_tb.vvp" > "$work/seq_reset_tb.log" 2>&1
grep -E '^unknown_outputs = [0-9]+$' "$work/seq_reset_tb.log"

# RTL TESTBENCH
# Its closing line counts the failed checks; a missing line fails the bench.
iverilog -g2012 -o "$work/seq_tb.vvp" "$root/tests/seq_tb.sv" "$root/rtl/seq.sv"
vvp -n "$work/seq_tb.vvp" > "$work/seq_tb.log" 2>&1
summary="$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/seq_tb.log" | tail -n 1)"
[ -n "$summary" ] || { echo "seq_tb: no closing line"; exit 1; }
grep '^FAIL' "$work/seq_tb.log" || true
echo "rtl_failures = $(echo "$summary" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/')"

# TESTBENCH AROUND THE MODEL
# Ideal blocks without noise; its closing line counts the failed checks, and a missing line
# fails the bench.
iverilog -g2012 -o "$work/seq_model_tb.vvp" "$root/tests/seq_model_tb.sv" "$root"/model/*.sv "$root/rtl/seq.sv"
vvp -n "$work/seq_model_tb.vvp" +no_noise > "$work/seq_model_tb.log" 2>&1 \
    || { echo "seq_model_tb: vvp exited with an error"; exit 1; }
summary="$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/seq_model_tb.log" | tail -n 1 || true)"
[ -n "$summary" ] || { echo "seq_model_tb: no closing line"; exit 1; }
grep '^FAIL' "$work/seq_model_tb.log" || true
echo "failures = $(echo "$summary" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/')"
