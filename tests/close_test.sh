#!/usr/bin/env bash
# ==============================================================================
# close_test.sh    Known answers of the Icarus close bench
# ==============================================================================
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
bench=$root/benches/close.sh

if [ $# -ge 1 ]; then
    work=$1
    mkdir -p "$work" || exit 2
else
    work=$(mktemp -d) || exit 2
    trap 'rm -rf "$work"' EXIT
fi
work=$(cd "$work" && pwd)

failures=0

# check NAME CONDITION...: runs the condition and prints one result line
check() {
    local name=$1
    shift
    if "$@"; then
        echo "ok $name"
    else
        echo "FAIL $name"
        failures=$((failures + 1))
    fi
}

# ==============================================================================
# Toy line
# ==============================================================================

# 1.6 GHz at band 0 and 9.5% a band, at vmid
toy_line=$work/toy_line.txt
awk 'BEGIN {
    print "# band  period_s"
    for (band = 0; band < 16; band++)
        printf "%-6d %.9e\n", band, 1 / (1.6e9 * 1.095 ^ band) }' > "$toy_line"

# Band the search rule gives at ratio N: expected_band LINE N. Each count of
# the 64-cycle window at N = 10 can fall on either whole number next to its
# ideal value, so every such path is followed. The answer is printed only
# when all paths agree and pass, else "none".
expected_band() {
    awk -v n="$2" '
    function lowest(x)  { return int(x) }
    function highest(x) { return x == int(x) ? x : int(x) + 1 }
    function magnitude(x) { return x < 0 ? -x : x }

    function outcome(code, fails) {
        results[code ":" (fails ? "fail" : "pass")] = 1
    }

    function search(step, approximation, trial, first_code, first_error,
                    ideal, count, error, keep, kept, pick_first, best, pair) {
        ideal = 256e-9 / (10 * period[trial])
        for (count = lowest(ideal - slack); count <= highest(ideal + slack); count++) {
            error = 5 * count - target
            keep  = error <= 0
            kept  = keep ? trial : approximation
            if (step < 3)
                search(step + 1, kept, kept + 2 ^ (2 - step))
            else if (step == 3)
                search(4, kept, keep && trial != 15 ? trial + 1 : trial - 1, trial, error)
            else {
                if (first_code < trial)
                    pick_first = magnitude(first_error) <= magnitude(error)
                else
                    pick_first = magnitude(first_error) < magnitude(error)
                best = pick_first ? first_code : trial
                pair = magnitude(first_error - error)
                outcome(best, (best == 0 || best == 15) && 2 * magnitude(pick_first ? first_error : error) > pair)
            }
        }
    }

    /^[ \t]*#/ || NF == 0 { next }
    { period[$1] = $2 }

    END {
        target = 32 * n
        slack  = 0.01
        search(0, 0, 8)
        answers = 0
        for (result in results) {
            answers++
            answer = result
        }
        split(answer, part, ":")
        print (answers == 1 && part[2] == "pass") ? part[1] : "none"
    }' "$1"
}

# ==============================================================================
# Runs on the toy line
# ==============================================================================

# figure NAME FILE
figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"
}

for n in 18 10; do
    folder=$work/ratio$n
    mkdir -p "$folder"
    output=$folder/close.out
    (cd "$folder" && bash "$bench" "$toy_line" "$n") > "$output" 2> "$folder/close.err"
    status=$?
    [ "$status" = 0 ] || cat "$folder/close.err" >&2
    check "N=$n close.sh runs on the toy line" test "$status" = 0

    expected=$(expected_band "$toy_line" "$n")
    searched=$(figure band_searched "$output")
    close_ps=$(figure close_ps "$output")
    pump_en_ps=$(figure pump_en_ps "$output")
    lock_ps=$(figure lock_ps "$output")
    clk_en_ps=$(figure clk_en_ps "$output")
    : "${searched:=none}" "${close_ps:=-1}" "${pump_en_ps:=-1}" "${lock_ps:=-1}" "${clk_en_ps:=-1}"

    check "N=$n searched band $searched is the rule's band $expected" \
        test "$expected" != none -a "$searched" = "$expected"
    check "N=$n restart falls on a rising reference edge" \
        test "$close_ps" -ge 0 -a $((close_ps % 4000)) = 1000

    check "N=$n inj_en high before and at the close" awk -v close_time="$close_ps" '
        $1 == "pins" && $2 <  close_time { before = $4 $6 }
        $1 == "pins" && $2 == close_time { at = $4 $6 }
        END { exit !(before == "11" && at == "01") }' "$output"

    check "N=$n pump_en rises and preset falls at close_ps + 2000" awk -v close_time="$close_ps" -v pump="$pump_en_ps" '
        $1 == "pins" && $2 <  close_time + 2000 { before = $5 $7 }
        $1 == "pins" && $2 == close_time + 2000 { at = $5 $7 }
        END { exit !(close_time >= 0 && pump == close_time + 2000 && before == "10" && at == "01") }' "$output"

    check "N=$n ratio and band hold their codes from before the close" awk -v close_time="$close_ps" \
        -v ratio=$(((n - 10) / 2)) -v band="$searched" '
        $1 != "pins" { next }
        $2 < close_time { last = $8 " " $9; next }
        { lines++; if ($8 " " $9 != ratio " " band) moved = 1 }
        END { exit !(close_time >= 0 && lines > 0 && last == ratio " " band && !moved) }' "$output"

    check "N=$n clk_en rises with the lock flag after the close" \
        test "$lock_ps" -gt "$pump_en_ps" -a "$pump_en_ps" -ge 0 -a "$clk_en_ps" = "$lock_ps"
    check "N=$n clk_en low from reset to the lock flag, high from it" awk -v enable_time="$clk_en_ps" '
        $1 != "pins" { next }
        NF != 10 { bad = 1 }
        $2 <  enable_time && $10 != 0 { bad = 1 }
        $2 >= enable_time { after++; if ($10 != 1) bad = 1 }
        END { exit !(enable_time > 0 && after > 0 && !bad) }' "$output"
done

# ==============================================================================
# Line files that must be refused
# ==============================================================================

# refused CASE AWK-PROGRAM: close.sh fails on the toy line as edited by the
# program, and says so of the line file
refused() {
    local folder=$work/$1
    mkdir -p "$folder"
    awk "$2" "$toy_line" > "$folder/line.txt"
    ! (cd "$folder" && bash "$bench" line.txt 18) > "$folder/close.out" 2> "$folder/close.err" &&
        grep -q "line file" "$folder/close.err"
}

check "garbled period refused"   refused garbled       '$1 == 7 { $2 = "6.2x-10" } 1'
check "missing band 7 refused"   refused missing_band  '$1 != 7'
check "extra band 16 refused"    refused extra_band    '1; END { print 16, 1e-10 }'
check "repeated band 3 refused"  refused repeated_band '1; $1 == 3 { print }'
check "zero period refused"      refused zero_period   '$1 == 5 { $2 = 0 } 1'

[ "$failures" = 0 ]
