#!/usr/bin/env bash
# Wall time of one ngspice run of each bench deck that signoff last wrote, on one thread.
set -euo pipefail
out=build/results/bench_times.md
mkdir -p build/results
echo "| Run | Seconds |" > "$out"
echo "|---|---|" >> "$out"
for deck in "$@"; do
    [ -f "$deck" ] || { echo "bench_times.sh: $deck is missing" >&2; exit 1; }
    # signoff keeps its ngspice set-up two levels above the run folders
    init="${deck%%/spec/*}/spice/.spiceinit"
    scratch=$(mktemp -d)
    cp "$(dirname "$deck")"/*.sp* "$scratch"/ && cp "$init" "$scratch"/.spiceinit
    start=$(date +%s.%N)
    (cd "$scratch" && ngspice -b run.sp > timing.log 2>&1) || { echo "bench_times.sh: ngspice failed on $deck, see $scratch/timing.log" >&2; exit 1; }
    end=$(date +%s.%N)
    printf '| %s | %.1f |\n' "$(dirname "${deck#build/signoff/}")" "$(echo "$end - $start" | bc)" >> "$out"
    rm -rf "$scratch"
done
cat "$out"
