#!/usr/bin/env bash
# each macro bench once at each crossing corner; a run that fails is recorded, not dropped
set -uo pipefail

config=signoff/parts/crossings.toml
corners="ss_cold_high ff_hot_low tt_low ff_res_high ss_res_low sf_hot_low fs_hot_low tt_high_m40_162 fs_high_m40_162 ff_high_m40_198 sf_high_m40_198 fs_low_85_198"
benches="stability supply powerdown startup accuracy wakeup rampup ripple vdda_dip"
out=build/crossings
jobs=${JOBS:-6}

rm -rf "$out"
mkdir -p "$out"

run_one() {
    corner=$1 bench=$2 folder=$out/$1.$2
    samples=()
    # two mismatch samples for the accuracy rows, so that the trim search runs at the crossing
    [ "$bench" = accuracy ] && samples=(--samples 2)
    signoff sim "$config" "$bench" --corner "$corner" "${samples[@]}" -j 1 --out "$folder" > "$folder.txt" 2>&1
    status=$?
    {
        grep -E "^($bench $corner|row )" "$folder.txt" | sed "s/^/$corner $bench: /"
        if [ "$status" != 0 ]; then
            echo "$corner $bench: signoff sim exited $status (a missed row or a failed run), see $folder.txt"
            tail -n 5 "$folder.txt" | sed "s/^/$corner $bench:   /"
        fi
    } > "$folder.result"
}
export -f run_one
export config out

for corner in $corners; do
    for bench in $benches; do
        echo "$corner $bench"
    done
done | xargs -P "$jobs" -n 2 bash -c 'run_one "$0" "$1"'

for corner in $corners; do
    for bench in $benches; do
        cat "$out/$corner.$bench.result"
    done
done > "$out/results.txt"
cat "$out/results.txt"
