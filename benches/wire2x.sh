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

# signoff gives ngspice its start-up file through SPICE_USERINIT_DIR, and a
# .spiceinit in the run folder would be read in its place.
[ -n "${SPICE_USERINIT_DIR:-}" ] && [ -f "$SPICE_USERINIT_DIR/.spiceinit" ] \
    || { echo "$bench: SPICE_USERINIT_DIR holds no .spiceinit, so ngspice has no models" >&2; exit 2; }
[ ! -e "$dir/.spiceinit" ] || { echo "$bench: $dir/.spiceinit would hide signoff's" >&2; exit 2; }

# ==============================================================================
# Deck
# ==============================================================================

{
    head -n 1 "$deck"
    echo ".include $header"
    echo ".include $netlist"
    awk -v load="$load" -v name="$bench" '
        function flush() {
            if (held == "")
                return
            if (held ~ /^\.[Ii][Nn][Cc][A-Za-z]*[ \t]/) {
                file = held
                sub(/^\.[A-Za-z]+[ \t]+/, "", file)
                gsub(/["\047]/, "", file)
                if (file !~ /(^|\/)cells\/[A-Za-z0-9_]+\.sp$/) {
                    print name ": the deck includes " file ", which is not a cell" > "/dev/stderr"
                    failed = 1
                }
            } else if (tolower(held) != ".end") {
                if (held ~ /^\.param[ \t]+cwire[ \t]*=/) {
                    held = ".param cwire=" load
                    ++loads
                }
                print held
            }
            held = ""
        }
        NR == 1 && $0 !~ /^[ \t]*\./ { next }
        {
            line = $0
            sub(/^[ \t]+/, "", line)
            sub(/[ \t\r]+$/, "", line)
            if (line == "" || line ~ /^\*/)
                next
            sub(/[ \t]+(\$[ \t]|;).*$/, "", line)
            if (line ~ /^\+/) {
                held = held " " substr(line, 2)
                next
            }
            flush()
            held = line
        }
        END {
            flush()
            if (loads != 1) {
                print name ": the deck holds " loads + 0 " lines .param cwire=, one needed" > "/dev/stderr"
                failed = 1
            }
            exit failed
        }' "$deck"
    echo ".end"
} > "$dir/run.sp" || { echo "$bench: could not assemble $deck" >&2; exit 1; }

# ==============================================================================
# Run and checks
# ==============================================================================

cd "$dir"
stdbuf -oL ngspice -b run.sp > run.log 2>&1 || { echo "$bench: ngspice failed, see run.log" >&2; exit 1; }

# The lines that void a deck bench void this run too.
if grep -E -q '^[[:space:]]*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|^Warning(: (upper|lower) limit| from checkvalid| : IC on non-existent node)|Undefined parameter|Unable to open input file' run.log; then
    grep -E '^[[:space:]]*((Error|ERROR|Fatal|FATAL)\b|error:)|aborted|interrupted|Timestep too small|^Warning|Undefined parameter|Unable to open' run.log | head -n 5 >&2
    echo "$bench: ngspice reported an error, see run.log" >&2
    exit 1
fi
used=$(awk '/Doing analysis at TEMP = / { print $6; exit }' run.log)
[ -n "$used" ] || { echo "$bench: the deck ran no analysis" >&2; exit 1; }
awk -v used="$used" -v corner="$temperature" 'BEGIN { exit !(used - corner < 0.01 && corner - used < 0.01) }' \
    || { echo "$bench: the deck ran at $used C, not $temperature C" >&2; exit 1; }
grep -q '^cpu_s = ' run.log || { echo "$bench: the deck printed no cpu_s" >&2; exit 1; }

cat run.log
cd "$root"
"$measure" "$post"
