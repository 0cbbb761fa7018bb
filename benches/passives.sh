#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# passives.sh    A crossing run again with its passives at the other end
# ------------------------------------------------------------------------------
# signoff sim sets cscale and rscale by --at only where a bench's own deck
# names them, so the deck of a signoff sim run is run again here with both
# set by hand, and then read by the bench's own post step:
# passives.sh RUN_FOLDER CSCALE RSCALE OUT_FOLDER
set -euo pipefail

[ $# -eq 4 ] || { echo "passives: usage: passives.sh RUN_FOLDER CSCALE RSCALE OUT_FOLDER" >&2; exit 2; }
from=$1 cscale=$2 rscale=$3 out=$(realpath -m "$4")
for file in run.sp cells.spice; do
    [ -f "$from/$file" ] || { echo "passives: $from/$file is missing" >&2; exit 2; }
done
root=$(pwd)
config=signoff/pelmdll.toml
[ -f "$config" ] || { echo "passives: $config is missing, run from the top of the repository" >&2; exit 2; }

# ==============================================================================
# Post step of the bench
# ==============================================================================
# signoff sim writes each run to OUT/CHECK/BENCH/CORNER, so the bench is the
# name of the run folder's parent. Its post step is the one signoff runs
# after the deck, and a bench without one is read from the deck's log alone.

run_bench=$(basename "$(dirname "$(realpath "$from")")")
entry=$(awk -v wanted="$run_bench" '
    function text(line) { sub(/^[^=]*= */, "", line); sub(/ *#.*/, "", line); gsub(/"/, "", line); return line }
    function flush() { if (inside && bench == wanted) print "bench|" post }
    /^\[/ { flush(); inside = ($0 ~ /^\[\[bench\]\]/); bench = ""; post = ""; next }
    inside && /^name *=/ { bench = text($0) }
    inside && /^post *=/ { post = text($0) }
    END { flush() }' "$config")
[ -n "$entry" ] || { echo "passives: $config has no [[bench]] named $run_bench" >&2; exit 1; }
[ "$(printf '%s\n' "$entry" | wc -l)" = 1 ] || { echo "passives: $config names bench $run_bench more than once" >&2; exit 1; }
post=${entry#bench|}

# ==============================================================================
# Deck with both scales moved
# ==============================================================================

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
        || { echo "passives: post step '$post' of bench $run_bench failed, see $out/post.log" >&2; exit 1; }
fi

# Figures of the deck and of its post step
echo "passives: bench $run_bench at cscale $cscale, rscale $rscale${post:+, read by $post}"
cat run.log ${post:+post.log} | awk '/^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$/'
