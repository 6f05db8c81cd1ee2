#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
build="$root/build/tests"
mkdir -p "$build"

status=0
for bench in seq_tb seq_reset_tb seq_model_tb; do
    # The bench around the model runs its ideal blocks without noise.
    sources=("$root/tests/$bench.sv" "$root/rtl/seq.sv")
    plusargs=()
    if [ "$bench" = seq_model_tb ]; then
        sources=("$root/tests/$bench.sv" "$root"/model/*.sv "$root/rtl/seq.sv")
        plusargs=(+no_noise)
    fi
    iverilog -g2012 -o "$build/$bench.vvp" "${sources[@]}"
    log="$build/$bench.log"
    vvp -n "$build/$bench.vvp" "${plusargs[@]}" > "$log" 2>&1 || { echo "$bench: vvp exited with an error"; status=1; }

    # A bench passes only with no FAIL line and a closing line that reports no failures.
    grep '^FAIL' "$log" && status=1
    summary="$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1 || true)"
    if [ -z "$summary" ]; then
        echo "$bench: no closing line"
        status=1
    else
        echo "$summary"
        case "$summary" in
            *" 0 failed") ;;
            *) status=1 ;;
        esac
    fi
done
exit $status
