#!/usr/bin/env bash
# the column's full set of cases at every corner, outside CI; the figures land in build/column
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/column
mkdir -p "$out"
corners=${CORNERS:-"tt ss_cold ff_hot"}
benches=${BENCHES:-"column_full_a column_full_b column_full_a_240 column_full_b_240"}

# one deck and corner a worker, each in its own run folder
for corner in $corners; do
    for bench in $benches; do
        label=$bench.$corner
        (signoff sim column/needle_pixel_column.toml "$bench" --corner "$corner" -j 1 --out "$out/$label" \
            > "$out/$label.log" 2>&1
         cp "$out/$label/spec/$bench/$corner/post.log" "$out/$label.cases" 2>/dev/null
         grep "^$bench " "$out/$label.log" | sed "s/^/$corner: /") &
    done
done
wait

# a run that printed no figures, or a measure that failed, is a failed case
status=0
if grep -l "found nothing\|ngspice:\|SIGNOFF ERROR\|not measured" "$out"/*.log; then
    status=1
fi
exit $status
