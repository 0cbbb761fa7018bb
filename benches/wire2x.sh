#!/usr/bin/env bash
# ==============================================================================
# wire2x.sh    A deck bench run with another wire load
# ==============================================================================
# bash benches/wire2x.sh [--levels "V V ..."] DECK POST [CWIRE]
#
# The deck is assembled as signoff assembles a deck bench: its title, the
# corner's header, the bench's cells, then its own lines without comments,
# continuations or the .include of its cells. Only the value of its one
# .param cwire line changes (0.3f unless given). POST is the pelmeas
# subcommand that the deck bench runs after it, with its options.
#
# --levels gives a deck with a level plan (the line bench's) those vctrl
# levels alone, each stepped through the bands as the deck steps the level
# in its place. line2x takes 0.30, 0.35 and 0.40 V, the line bench's first
# three levels, so that its readings at 0.30 and 0.40 V, which its rows use,
# have the same history as in a run of all four.
set -euo pipefail

levels=""
if [ "${1:-}" = --levels ]; then
    levels=${2:?usage: wire2x.sh [--levels "V V ..."] DECK POST [CWIRE]}
    shift 2
fi

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
temperature=${SIGNOFF_TEMP:?}
deck=${1:?usage: wire2x.sh DECK POST [CWIRE]}
post=${2:?usage: wire2x.sh DECK POST [CWIRE]}
read -r -a post_words <<< "$post"
load=${3:-0.3f}
bench=$(basename "$deck" .sp)2x
measure=$root/build/bin/pelmeas

[ -f "$deck" ] || { echo "$bench: no deck $deck" >&2; exit 2; }
[ -x "$measure" ] || { echo "$bench: $measure is not built" >&2; exit 2; }
source "$root/benches/deck.sh"
spice_ready "$dir"

{
    if [ -n "$levels" ]; then
        echo "* $bench bench: $(basename "$deck") at vctrl $levels V alone"
    else
        head -n 1 "$deck"
    fi
    echo ".include $header"
    echo ".include $netlist"
    deck_body "$deck" "$load" "$levels"
    echo ".end"
} > "$dir/run.sp"

cd "$dir"
stdbuf -oL ngspice -b run.sp > run.log 2>&1 || { echo "$bench: ngspice failed, see run.log" >&2; exit 1; }
check_log run.log "$temperature"

cat run.log
cd "$root"
"$measure" "${post_words[@]}"
