#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# passives.sh    A crossing run again with its passives at the other end
# ------------------------------------------------------------------------------
# signoff sim sets cscale and rscale by --at only where a bench's own deck
# names them, so the deck of a signoff sim run is run again here with both
# set by hand: passives.sh RUN_FOLDER CSCALE RSCALE OUT_FOLDER [POST]
set -euo pipefail

[ $# -ge 4 ] || { echo "passives: usage: passives.sh RUN_FOLDER CSCALE RSCALE OUT_FOLDER [POST]" >&2; exit 2; }
from=$1 cscale=$2 rscale=$3 out=$(realpath -m "$4") post=${5:-}
for file in run.sp cells.spice; do
    [ -f "$from/$file" ] || { echo "passives: $from/$file is missing" >&2; exit 2; }
done
root=$(pwd)

rm -rf "$out"
mkdir -p "$out"
cp "$from/run.sp" "$from/cells.spice" "$out/"
sed -i -e "s/^\.param cscale=.*/.param cscale=$cscale/" -e "s/^\.param rscale=.*/.param rscale=$rscale/" "$out/run.sp"

# Every setting of the deck must have moved
for setting in "cscale=$cscale" "rscale=$rscale"; do
    name=${setting%%=*}
    grep -q "^\.param $name=" "$out/run.sp" || { echo "passives: run.sp sets no $name" >&2; exit 1; }
    ! grep "^\.param $name=" "$out/run.sp" | grep -qvx "\.param $setting" \
        || { echo "passives: run.sp keeps another $name" >&2; exit 1; }
done

bench=passives
source "$root/benches/common.sh"
cd "$out"
spice_init
ngspice -b run.sp > run.log 2>&1 || { echo "passives: ngspice failed, see $out/run.log" >&2; exit 1; }
grep -q "^cpu_s = " run.log || { echo "passives: the deck printed no cpu_s, see $out/run.log" >&2; exit 1; }
if [ -n "$post" ]; then
    (cd "$root" && SIGNOFF_DIR=$out $post) > post.log 2>&1 \
        || { echo "passives: $post failed, see $out/post.log" >&2; exit 1; }
fi

# Figures of the deck and of its post step
cat run.log ${post:+post.log} | awk '/^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$/'
