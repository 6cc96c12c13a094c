#!/usr/bin/env bash
# Runs one of the first three unity-gain attempts again on a copy of the commit it started from.
# Usage: doc/attempts/rerun.sh nmos_bias|pmos_bias_cc9p8|pmos_bias_cc11p2 OUT_FOLDER
set -euo pipefail
attempt=${1:?usage: rerun.sh ATTEMPT OUT_FOLDER}
out=$(realpath -m "${2:?usage: rerun.sh ATTEMPT OUT_FOLDER}")
root=$(git rev-parse --show-toplevel)

# The first cut is its own commit. The other two were scratch versions of the commit that
# followed them, which has their bias and first stage, so that commit is resized here.
case $attempt in
    nmos_bias) commit=31a00f0 ;;
    pmos_bias_cc9p8|pmos_bias_cc11p2) commit=84bf29d ;;
    *) echo "unknown attempt: $attempt" >&2; exit 2 ;;
esac

copy=$out/tree
rm -rf "$copy"
mkdir -p "$copy"
git -C "$root" archive "$commit" | tar -x -C "$copy"
cp -r "$root/../shared" "$out/shared" 2>/dev/null || true

# Cc units of w = l, 1.23 and 1.40 pF each, eight of them
cs=$copy/ip/rld_cs.sp
case $attempt in
    pmos_bias_cc9p8)
        sed -i 's/cap_mim_m3_1 w=27.2 l=27.2/cap_mim_m3_1 w=24.43 l=24.43/' "$cs"
        sed -i 's/^xm13 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=30 ad=43.5 as=46.4 pd=308.7 ps=329.3/xm13 OUT OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=400 l=0.7 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2/' "$cs"
        grep -q "w=400 l=0.7 nf=40" "$cs"
        test "$(grep -c 'w=24.43 l=24.43' "$cs")" -eq 8 ;;
    pmos_bias_cc11p2)
        sed -i 's/cap_mim_m3_1 w=27.2 l=27.2/cap_mim_m3_1 w=26.23 l=26.23/' "$cs"
        grep -q "w=300 l=0.7 nf=30" "$cs"
        test "$(grep -c 'w=26.23 l=26.23' "$cs")" -eq 8 ;;
esac

# signoff sim exits non-zero on a missed row, which is the expected outcome here
for corner in tt_1v80_27c ss_1v60_m20c ss_1v60_85c ff_1v95_m20c ff_1v95_85c; do
    status=0
    (cd "$copy" && signoff sim signoff/rld_driver.toml open_loop --corner "$corner" --samples 0 \
        -j 1 --out "$out/$corner/open_loop") || status=$?
    echo "$corner open_loop exit $status"
done
status=0
(cd "$copy" && signoff sim signoff/rld_driver.toml cm_loop --corner tt_1v80_27c --samples 0 -j 1 \
    --out "$out/tt_1v80_27c/cm_loop") || status=$?
echo "tt_1v80_27c cm_loop exit $status"
