# ------------------------------------------------------------------------------
# deck.sh    A deck bench's deck rebuilt and checked by a command
# ------------------------------------------------------------------------------
# Sourced by wire2x.sh and pump_mc.sh after they set root and bench.

# signoff gives ngspice its start-up file through SPICE_USERINIT_DIR, and a
# .spiceinit in the run folder would be read in its place: spice_ready DIR
spice_ready() {
    [ -n "${SPICE_USERINIT_DIR:-}" ] && [ -f "$SPICE_USERINIT_DIR/.spiceinit" ] \
        || { echo "$bench: SPICE_USERINIT_DIR holds no .spiceinit, so ngspice has no models" >&2; exit 2; }
    [ ! -e "$1/.spiceinit" ] || { echo "$bench: $1/.spiceinit would hide signoff's" >&2; exit 2; }
}

# The deck's own lines as signoff reads them, with cwire set to LOAD, or
# left as it is for an empty LOAD, and the level plan of its control block
# set to LEVELS where given: deck_body DECK LOAD [LEVELS]
deck_body() {
    awk -v load="$2" -v levels="${3:-}" -v name="$bench" -f "$root/benches/deck.awk" "$1" \
        || { echo "$bench: could not read $1" >&2; exit 1; }
}

# The lines that void a deck bench void a command's run too. A log marked
# by a third word comes from a deck of the command's own and holds no
# cpu_s: check_log LOG TEMPERATURE [point]
check_log() {
    local pattern used
    pattern='^[[:space:]]*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|^Warning(: (upper|lower) limit| from checkvalid| : IC on non-existent node)|Undefined parameter|Unable to open input file|no such command'
    if grep -E -q "$pattern" "$1"; then
        grep -E "$pattern" "$1" | head -n 5 >&2
        echo "$bench: ngspice reported an error, see $1" >&2
        exit 1
    fi
    used=$(awk '/Doing analysis at TEMP = / { print $6; exit }' "$1")
    [ -n "$used" ] || { echo "$bench: $1 shows no analysis" >&2; exit 1; }
    awk -v used="$used" -v corner="$2" 'BEGIN { exit !(used - corner < 0.01 && corner - used < 0.01) }' \
        || { echo "$bench: $1 ran at $used C, not $2 C" >&2; exit 1; }
    [ -n "${3:-}" ] || grep -q '^cpu_s = ' "$1" || { echo "$bench: $1 holds no cpu_s" >&2; exit 1; }
}
