#!/usr/bin/env bash
# crossings of the specification's ranges, outside CI; the figures land in build/crossings
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
benches=${BENCHES:-"decision idle crossing midscale"}
status=0

# one case a worker, each in its own run folder
run() {
    local label=$1 config=$2 corner=$3 at=$4 bench
    for bench in $benches; do
        local log="$out/$label.$bench.log"
        signoff sim "$config" "$bench" --corner "$corner" ${at:+--at "$at"} -j 1 --out "$out/$label" > "$log" 2>&1
        grep "^$bench " "$log" | sed "s/^/$label: /"
    done
}

run ss_hot signoff/needle_pixel.toml ss_cold temp=70 &
run ff_cold signoff/needle_pixel.toml ff_hot temp=0 &
run split signoff/needle_pixel.toml ff_hot vdd_logic=1.08 &
run ss_bcs crossings/needle_pixel_crossings.toml ss_bcs "" &
run ff_low crossings/needle_pixel_crossings.toml ff_low "" &
run ff_wcs crossings/needle_pixel_crossings.toml ff_wcs "" &
wait

# a run that printed no figures, or a measure that failed, is a failed crossing
if grep -l "found nothing\|ngspice:\|SIGNOFF ERROR" "$out"/*.log; then
    status=1
fi
exit $status
