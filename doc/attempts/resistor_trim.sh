#!/usr/bin/env bash
# Unity-gain attempt with the bias resistor trimmed to its 27 C value at each process corner.
# Each corner runs on its own copy of the committed tree, with xr1's length scaled by
# R(27 C)/R(T) of that process corner and Cc cut from eight to six 32 x 32 um units (12.2 pF).
# Usage: doc/attempts/resistor_trim.sh OUT_FOLDER
set -euo pipefail
out=$(realpath -m "${1:?usage: resistor_trim.sh OUT_FOLDER}")
root=$(git rev-parse --show-toplevel)

# Corner and xr1 length (um). 128.71 and 121.93 um hold res_high_po at its 27 C value at
# -20 C and 85 C, at both the high and the low resistor corner.
corners="tt_1v80_27c:126 ss_1v60_m20c:128.71 ss_1v60_85c:121.93 ff_1v95_m20c:128.71 ff_1v95_85c:121.93"

for entry in $corners; do
    corner=${entry%%:*}
    length=${entry##*:}
    copy=$out/$corner/tree
    rm -rf "$copy"
    mkdir -p "$copy"
    git -C "$root" archive HEAD | tar -x -C "$copy"
    cp -r "$root/../shared" "$out/$corner/shared" 2>/dev/null || true

    sed -i "s/^xr1 VDD S VSS sky130_fd_pr__res_high_po w=0.35 l=126$/xr1 VDD S VSS sky130_fd_pr__res_high_po w=0.35 l=$length/" "$copy/ip/rld_bias.sp"
    sed -i '/^xcc_[78] /d' "$copy/ip/rld_cs.sp"
    grep -q "l=$length\$" "$copy/ip/rld_bias.sp"
    test "$(grep -c '^xcc_' "$copy/ip/rld_cs.sp")" -eq 6

    # signoff sim exits non-zero on a missed row, which is the expected outcome here
    benches=open_loop
    [ "$corner" = tt_1v80_27c ] && benches="open_loop cm_loop"
    for bench in $benches; do
        status=0
        (cd "$copy" && signoff sim signoff/rld_driver.toml "$bench" --corner "$corner" --schematic \
            --samples 0 -j 1 --out "$out/$corner/$bench") || status=$?
        echo "$corner $bench exit $status"
    done
done
