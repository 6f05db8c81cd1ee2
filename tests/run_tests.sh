#!/usr/bin/env bash
# Runs the measurement and sequencer tests and sums their closing lines.
set -uo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
# One thread a suite: the BLAS under numpy otherwise spins a thread on every core.
export OPENBLAS_NUM_THREADS=1

passed=0
failed=0
status=0
for suite in "tclsh $root/tests/test_measure.tcl" "python3 $root/tests/test_sndr.py" "python3 $root/tests/test_spectrum.py" "python3 $root/tests/test_results_table.py" \
    "python3 $root/tests/test_flow_report.py" "python3 $root/tests/test_datasheet_plots.py" "python3 $root/tests/test_offset_sensitivity.py" "bash $root/tests/run_seq_tests.sh"; do
    output="$($suite 2>&1)" || status=1
    echo "$output"
    while read -r line; do
        if [[ "$line" =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
            passed=$((passed + BASH_REMATCH[1]))
            failed=$((failed + BASH_REMATCH[2]))
        fi
    done <<< "$output"
done

[ "$failed" -eq 0 ] || status=1
[ "$passed" -gt 0 ] || status=1
echo "$passed passed, $failed failed"
exit $status
