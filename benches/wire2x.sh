#!/usr/bin/env bash
# ==============================================================================
# wire2x.sh    A deck bench run with another wire load
# ==============================================================================
# bash benches/wire2x.sh DECK POST [CWIRE]
#
# The deck is assembled as signoff assembles a deck bench: its title, the
# corner's header, the bench's cells, then its own lines without comments,
# continuations or the .include of its cells. Only the value of its one
# .param cwire line changes (0.3f unless given). POST is the pelmeas
# subcommand that the deck bench runs after it.
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
temperature=${SIGNOFF_TEMP:?}
deck=${1:?usage: wire2x.sh DECK POST [CWIRE]}
post=${2:?usage: wire2x.sh DECK POST [CWIRE]}
load=${3:-0.3f}
bench=$(basename "$deck" .sp)2x
measure=$root/build/bin/pelmeas

[ -f "$deck" ] || { echo "$bench: no deck $deck" >&2; exit 2; }
[ -x "$measure" ] || { echo "$bench: $measure is not built" >&2; exit 2; }
source "$root/benches/deck.sh"
spice_ready "$dir"

{
    head -n 1 "$deck"
    echo ".include $header"
    echo ".include $netlist"
    deck_body "$deck" "$load"
    echo ".end"
} > "$dir/run.sp"

cd "$dir"
stdbuf -oL ngspice -b run.sp > run.log 2>&1 || { echo "$bench: ngspice failed, see run.log" >&2; exit 1; }
check_log run.log "$temperature"

cat run.log
cd "$root"
"$measure" "$post"
