#!/usr/bin/env bash
# Supply crossings of the bitcell benches
# Runs each named bench on the schematic at every corner at 1.08 V and 1.32 V and prints one
# line per corner and supply. Usage: study/crossings.sh rsnm wwtv
set -eo pipefail
cd "$(dirname "$0")/.."
export PDK=ihp-sg13g2

corners="tt_27 ss_m55 ss_125 ff_m55 ff_125 sf_m55 sf_125 fs_m55 fs_125"
for bench in "$@"; do
    for corner in $corners; do
        # signoff sim exits 1 on a missed row; a run that prints no figure still stops the study
        out=$(signoff sim signoff/rhsp16t.toml "$bench" --corner "$corner" --schematic --samples 0 \
            --at vdd=1.08,1.32) || true
        grep "^$bench $corner vdd=" <<< "$out"
    done
done
