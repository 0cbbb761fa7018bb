#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# close_test.sh    Known answers of pelmodel close and switch
# ------------------------------------------------------------------------------
set -uo pipefail

model=${1:-build/bin/pelmodel}
work=${2:-build/test/close}
failures=0

# Design scalars as the logic bench takes them, but no leakage, so that vctrl
# holds vmid exactly until the pump first acts
vdd=0.7
cloop=0.69e-12
current=40e-6
kline=1.3
period_ns=4
band0_hz=1.6e9
band_step=1.095
scalars=(--vdd "$vdd" --cloop "$cloop" --leakage 0 --bias-start 100e-9)

# ==============================================================================
# Helpers
# ==============================================================================

fail() {
    echo "FAIL $1${2:+: $2}"
    failures=$((failures + 1))
}

# holds NAME CONDITION [VARIABLE=VALUE ...]: CONDITION is an awk expression
# over the variables. An empty value is a figure that was not printed, and
# fails the check rather than reading as 0.
holds() {
    local name=$1 condition=$2 pair
    local assignments=()
    shift 2
    for pair in "$@"; do
        [ -n "${pair#*=}" ] || { fail "$name" "${pair%%=*} not printed"; return; }
        assignments+=(-v "$pair")
    done
    if awk "${assignments[@]}" "BEGIN { exit !($condition) }"; then
        echo "ok   $name"
    else
        fail "$name" "$*"
    fi
}

# printed NAME FIGURE RUN and absent NAME FIGURE RUN: whether the run
# printed that figure
printed() {
    grep -q "^$2 = " "$work/$3.out"
    case $? in
        0) echo "ok   $1" ;;
        1) fail "$1" "$2 not printed" ;;
        *) fail "$1" "$work/$3.out cannot be read" ;;
    esac
}

absent() {
    grep -q "^$2 = " "$work/$3.out"
    case $? in
        0) fail "$1" "$2 = $(figure "$2" "$3")" ;;
        1) echo "ok   $1" ;;
        *) fail "$1" "$work/$3.out cannot be read" ;;
    esac
}

figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$work/$2.out"
}

# close_run NAME ARGUMENTS...: stdout, stderr and status go to NAME.out,
# NAME.err and NAME.status
close_run() {
    local name=$1
    shift
    "$model" close "$@" > "$work/$name.out" 2> "$work/$name.err"
    echo $? > "$work/$name.status"
}

status() {
    cat "$work/$1.status"
}

# N T(B, vdd/2) - T_ref in ps, from the generator's period at 0.35 V
first_error() {
    awk -v n="$1" -v f0="$band0_hz" -v b="$2" -v step="$band_step" -v t="$period_ns" \
        'BEGIN { printf "%.6f", (n / (f0 * step ^ b) * 1e9 - t) * 1e3 }'
}

# table PROGRAM [VARIABLE=VALUE ...]: runs an awk BEGIN program that can call
# period(b, v), the synthetic line's period in ps between its 50 mV rows as
# the model interpolates it
table() {
    local program=$1 pair
    local assignments=()
    shift
    for pair in "$@"; do
        assignments+=(-v "$pair")
    done
    awk -v k="$kline" -v f0="$band0_hz" -v step="$band_step" "${assignments[@]}" '
        function row(b, v) { return exp(-k * (v - 0.35)) / (f0 * step ^ b) * 1e12 }
        function period(b, v,    low) {
            low = int(v / 0.05 + 1e-9)
            if (low > 13) low = 13
            return row(b, low * 0.05) + (v - low * 0.05) / 0.05 \
                 * (row(b, low * 0.05 + 0.05) - row(b, low * 0.05))
        }
        BEGIN { '"$program"' }'
}

# ==============================================================================
# Tables
# ==============================================================================
# The project's synthetic line, and the same line 1.353 times faster, where
# band 8 at N = 18 starts 22.6 ps late, inside the window.

[ -x "$model" ] || { fail "pelmodel" "$model is not built"; exit 2; }
rm -rf "$work" && mkdir -p "$work"
"$model" tables --line "$work/line.dat" --pump "$work/pump.dat" \
    || { fail "tables" "pelmodel tables failed"; exit 2; }
"$model" tables --line "$work/fast_line.dat" --pump "$work/unused.dat" --band0-hz 2.165e9 \
    || { fail "tables" "pelmodel tables failed on the faster line"; exit 2; }
awk '/^#/ || $1 == "band" || $1 == 8' "$work/fast_line.dat" > "$work/band8_line.dat"

slow_model=(--line "$work/line.dat" --pump "$work/pump.dat" "${scalars[@]}")
fast_model=(--line "$work/band8_line.dat" --pump "$work/pump.dat" "${scalars[@]}")

# ==============================================================================
# First error from the preset
# ==============================================================================
# vctrl sits at vmid through the close, and the ring is released on the
# reference edge, so the first own edge comes N T(B, vdd/2) later. A fast
# band's own edge comes before the next reference edge and so before any
# pump current, and its error is exact to the printed digits. A slow band's
# own edge comes after that reference edge, and the up current moves it
# earlier by k I e^2 / (2 C) at most, 0.80 ps at the 145.7 ps of band 11.

for plan in "18 11" "18 12" "10 4" "10 5"; do
    read -r ratio band <<< "$plan"
    name=n${ratio}_band${band}
    close_run "$name" --ratio "$ratio" --band "$band" "${slow_model[@]}"
    expected=$(first_error "$ratio" "$band")
    pumped=$(awk -v e="$expected" -v k="$kline" -v i="$current" -v c="$cloop" \
        'BEGIN { print (e > 0 ? k * i * (e * 1e-12) ^ 2 / (2 * c) * 1e12 : 0) }')
    first=$(figure first_error_ps "$name")

    holds "$name status 0" "s == 0" s="$(status "$name")"
    holds "$name vctrl at vmid at the close" "v - $vdd / 2 <= 1e-6 && $vdd / 2 - v <= 1e-6" \
        v="$(figure vctrl_close_v "$name")"
    holds "$name close after the bias wait and two cycles of restart" "t >= 102 * $period_ns" \
        t="$(figure close_ns "$name")"
    holds "$name first error $expected ps, less up to $pumped ps of pump" \
        "f >= e - p - 0.01 && f <= e + 0.01" f="$first" e="$expected" p="$pumped"
    holds "$name first error has the sign of $expected ps" "f * e > 0" f="$first" e="$expected"
    holds "$name start error is its magnitude" "s == (f < 0 ? -f : f)" \
        s="$(figure start_error_ps "$name")" f="$first"
    printed "$name lock printed" lock_ns "$name"
    holds "$name lock flag after 3 ignored samples and 8 hits" "t >= 11 * $period_ns" \
        t="$(figure lock_flag_ns "$name")"
    holds "$name first of the errors is the first error" "a == f" a="$(figure error_ps_1 "$name")" \
        f="$first"
    printed "$name twentieth error printed" error_ps_20 "$name"
    absent "$name twenty errors by default" error_ps_21 "$name"
done

# ==============================================================================
# Settling inside the window
# ==============================================================================
# Each injection clears the phase, so the error falls as e (1 - G)^k and the
# first error within 5 ps is number 1 + ln(5 ps / |e|) / -ln(1 - G), rounded
# up, a reference period after the close for each. Between the table's rows,
# 50 mV apart, the line's sensitivity runs from 1.259 to 1.344 /V about the
# 1.3 /V of the exponential, so G is taken from 0.9 to 1.1 of the lock
# point's. Band 8 comes from a table of that band alone.

for plan in "18 8 fast" "10 5 slow"; do
    read -r ratio band table <<< "$plan"
    name=settle_n${ratio}_band${band}
    if [ "$table" = fast ]; then
        words=(--ratio "$ratio" --band "$band" "${fast_model[@]}")
    else
        words=(--ratio "$ratio" --band "$band" "${slow_model[@]}")
    fi
    close_run "$name" "${words[@]}" --cycles 8
    "$model" gain "${words[@]}" > "$work/$name.gain" 2>&1 || fail "$name gain" "pelmodel gain failed"
    gain=$(awk '$1 == "gain" { print $3 }' "$work/$name.gain")
    first=$(figure first_error_ps "$name")
    bounds=$(awk -v g="$gain" -v e="$first" -v t="$period_ns" '
        function periods(gain,    n) { n = log(5 / (e < 0 ? -e : e)) / log(1 - gain)
                                      return 1 + (n == int(n) ? n : int(n) + 1) }
        BEGIN { printf "%g %g", periods(1.1 * g) * t, periods(0.9 * g) * t }')
    read -r low high <<< "$bounds"

    holds "$name status 0" "s == 0" s="$(status "$name")"
    holds "$name first error inside the window" "(e < 0 ? -e : e) < 3 / 16 * $period_ns / $ratio * 1e3" \
        e="$first"
    holds "$name lock in $low to $high ns" "l >= low && l <= high" l="$(figure lock_ns "$name")" \
        low="$low" high="$high"
    printed "$name lock flag printed" lock_flag_ns "$name"
    printed "$name eighth error printed" error_ps_8 "$name"
    absent "$name eight errors asked for" error_ps_9 "$name"
    holds "$name second error falls by 1 - G" "r >= 1 - 1.1 * g && r <= 1 - 0.9 * g" \
        r="$(awk -v a="$(figure error_ps_2 "$name")" -v b="$first" 'BEGIN { print a / b }')" g="$gain"
done

# With a carry c the first injection keeps c of the first error, so the
# second error is (1 - G + c) times the first, and the first is unchanged.
name=settle_n10_band5_carry
close_run "$name" --ratio 10 --band 5 --cycles 8 --carry 0.1 "${slow_model[@]}"
"$model" gain --ratio 10 --band 5 "${slow_model[@]}" > "$work/$name.gain" 2>&1 \
    || fail "$name gain" "pelmodel gain failed"
gain=$(awk '$1 == "gain" { print $3 }' "$work/$name.gain")
holds "$name status 0" "s == 0" s="$(status "$name")"
holds "$name first error as without the carry" "a == b" a="$(figure first_error_ps "$name")" \
    b="$(figure first_error_ps settle_n10_band5)"
holds "$name second error falls by 1 - G + c" "r >= 1.1 - 1.1 * g && r <= 1.1 - 0.9 * g" \
    r="$(awk -v a="$(figure error_ps_2 "$name")" -v b="$(figure first_error_ps "$name")" \
        'BEGIN { print a / b }')" g="$gain"

# ==============================================================================
# Close offsets
# ==============================================================================
# Band 12 at N = 18 is fast, so its first own edge comes before any pump
# current. The release step moves it by exactly the step. Preset falls 2 ns
# after the close and the preset step then runs the rest of the count at
# vmid + D, which moves the edge by (18 T - 2 ns) (T(vmid + D) / T - 1).

base=$(figure first_error_ps n18_band12)
for release in 10 -10; do
    name=release_${release}
    close_run "$name" --ratio 18 --band 12 --release-step-ps "$release" "${slow_model[@]}"
    holds "$name status 0" "s == 0" s="$(status "$name")"
    holds "$name first error moves by $release ps" "f - b - r <= 0.01 && b + r - f <= 0.01" \
        f="$(figure first_error_ps "$name")" b="$base" r="$release"
done

for preset in 2 -2; do
    name=preset_step_${preset}
    close_run "$name" --ratio 18 --band 12 --preset-step-mv "$preset" "${slow_model[@]}"
    shift_ps=$(table 'v = 0.35 + d / 1000; t = period(12, 0.35)
                      printf "%.6f", (18 * t - 2000) * (period(12, v) / t - 1)' d="$preset")
    holds "$name status 0" "s == 0" s="$(status "$name")"
    holds "$name vctrl at vmid at the close" "v - $vdd / 2 <= 1e-6 && $vdd / 2 - v <= 1e-6" \
        v="$(figure vctrl_close_v "$name")"
    holds "$name first error moves by $shift_ps ps" "f - b - m <= 0.01 && b + m - f <= 0.01" \
        f="$(figure first_error_ps "$name")" b="$base" m="$shift_ps"
done

# The loop settles where the PFD balances, at the settled offset
for offset in 3 -3 0; do
    name=settled_${offset}
    close_run "$name" --ratio 10 --band 5 --cycles 60 --settled-offset-ps "$offset" "${slow_model[@]}"
    holds "$name status 0" "s == 0" s="$(status "$name")"
    holds "$name settles at $offset ps" "e - s <= 0.02 && s - e <= 0.02" \
        e="$(figure error_ps_60 "$name")" s="$offset"
done

# ==============================================================================
# Ratio change
# ==============================================================================
# The loop locks at the first ratio, then the write makes the controller's
# SWITCH. The pump is off from the falling edge after the write, and preset
# rises only on the next rising edge, whose injection loads the new codes,
# so the last count at the old ratio ends at its own lock point. Preset
# holds vctrl at its level, with a 1 ps time constant here, and the first
# count at the new ratio gives N T_B(level) - T_ref. With P the level is
# where N T_B is (1 + P/100) T_ref. A late own edge comes after the
# reference edge, and the up current moves it earlier by k I e^2 / (2 C) at
# most, as at the close. The lock at the first ratio leaves up to 0.5 ps,
# so the errors are held to 1 ps beyond that.

switch_model=("${slow_model[@]}" --preset-tau 1e-12)

switch_run() {
    local name=$1
    shift
    "$model" switch "$@" > "$work/$name.out" 2> "$work/$name.err"
    echo $? > "$work/$name.status"
}

for plan in "18 11 10 5 5" "18 11 10 5 -5" "10 5 18 11 5" "10 5 18 11 -5" "18 11 10 5 none" \
            "10 5 18 11 none"; do
    read -r from_ratio from_band ratio band percent <<< "$plan"
    name=switch_n${from_ratio}_n${ratio}_${percent}
    words=(--from-ratio "$from_ratio" --from-band "$from_band" --ratio "$ratio" --band "$band")
    [ "$percent" = none ] || words+=(--preset-period-pct "$percent")
    switch_run "$name" "${words[@]}" "${switch_model[@]}"
    "$model" gain --ratio "$from_ratio" --band "$from_band" "${slow_model[@]}" > "$work/$name.gain" 2>&1 \
        || fail "$name gain" "pelmodel gain failed"
    from_lock=$(awk '$1 == "vctrl_lock_v" { print $3 }' "$work/$name.gain")
    level=$(figure vctrl_preset_v "$name")
    expected=$(table 'printf "%.4f", n * period(b, level) - 4000' b="$band" n="$ratio" level="$level")
    pumped=$(awk -v e="$expected" -v k="$kline" -v i="$current" -v c="$cloop" \
        'BEGIN { print (e > 0 ? k * i * (e * 1e-12) ^ 2 / (2 * c) * 1e12 : 0) }')
    first=$(figure first_error_ps "$name")

    holds "$name status 0" "s == 0" s="$(status "$name")"
    if [ "$percent" = none ]; then
        holds "$name preset to vmid" "v - $vdd / 2 <= 1e-6 && $vdd / 2 - v <= 1e-6" v="$level"
    else
        holds "$name preset level $percent% off lock" \
            "$(table 'printf "%d", (n * period(b, level) / 4000 - 1 - p / 100)^2 < 1e-10' \
                n="$ratio" b="$band" level="$level" p="$percent")" level="$level"
        holds "$name first error has the sign of $percent%" "f * p > 0" f="$first" p="$percent"
        holds "$name start error at least ${percent#-}% of T_ref, less the pump and 1 ps" \
            "(f < 0 ? -f : f) >= ${percent#-} * $period_ns * 10 - p - 1" f="$first" p="$pumped"
    fi
    holds "$name first error $expected ps, less up to $pumped ps of pump" \
        "f - e <= 1 && e - p - f <= 1" f="$first" e="$expected" p="$pumped"
    holds "$name last count at N = $from_ratio at its lock point" "e <= 1 && e >= -1" \
        e="$(figure from_last_error_ps "$name")"
    printed "$name overshoots printed" lock_overshoots "$name"
    holds "$name start error is its magnitude" "s == (f < 0 ? -f : f)" \
        s="$(figure start_error_ps "$name")" f="$first"
    holds "$name lock within 200 ns" "l > 0 && l <= 200" l="$(figure lock_ns "$name")"
    holds "$name lock flag after 8 hits" "t >= 8 * $period_ns" t="$(figure lock_flag_ns "$name")"
    holds "$name lock of the first band is gain's" "v == l" v="$(figure vctrl_from_lock_v "$name")" \
        l="$from_lock"
    holds "$name vctrl lock of the new band" "v > 0" v="$(figure vctrl_lock_v "$name")"
    holds "$name first of the errors is the first error" "a == f" \
        a="$(figure error_ps_1 "$name")" f="$first"
    printed "$name twentieth error printed" error_ps_20 "$name"
    absent "$name twenty errors by default" error_ps_21 "$name"
done

# ==============================================================================
# Failures
# ==============================================================================

# A loop capacitor 29 times larger locks at N = 10 from its 9.9 ps start,
# but not at N = 18 from 200 ps within 200 reference periods of the write.
switch_run slow_switch --from-ratio 10 --from-band 5 --ratio 18 --band 11 --preset-period-pct 5 \
    --line "$work/line.dat" --pump "$work/pump.dat" --vdd "$vdd" --cloop 20e-12 --leakage 0
holds "slow switch status 1" "s == 1" s="$(status slow_switch)"
absent "slow switch prints no lock_ns" lock_ns slow_switch
holds "slow switch names the phase error on stderr" "m > 0" \
    m="$(grep -c 'within 5 ps' "$work/slow_switch.err")"
printed "slow switch prints its first error" first_error_ps slow_switch

# One that cannot lock at the first ratio stops there
switch_run no_first_lock --from-ratio 10 --from-band 5 --ratio 18 --band 11 \
    --line "$work/line.dat" --pump "$work/pump.dat" --vdd "$vdd" --cloop 30e-12 --leakage 0
holds "no first lock status 2" "s == 2" s="$(status no_first_lock)"
holds "no first lock message" "m > 0" m="$(grep -c 'did not lock at N = 10' "$work/no_first_lock.err")"
absent "no first lock prints no first error" first_error_ps no_first_lock

switch_run same_ratio --from-ratio 18 --from-band 11 --ratio 18 --band 12 "${switch_model[@]}"
holds "same ratio status 2" "s == 2" s="$(status same_ratio)"
holds "same ratio message" "m > 0" m="$(grep -c 'must differ' "$work/same_ratio.err")"

switch_run no_from_band --from-ratio 18 --ratio 10 --band 5 "${switch_model[@]}"
holds "missing --from-band status 2" "s == 2" s="$(status no_from_band)"
holds "missing --from-band message" "m > 0" m="$(grep -c -- '--from-band is required' "$work/no_from_band.err")"

switch_run band_alone --from-ratio 10 --from-band 5 --ratio 18 --band 8 "${fast_model[@]}"
holds "line without the first band status 2" "s == 2" s="$(status band_alone)"
holds "line without the first band message" "m > 0" m="$(grep -c 'band 5 is missing' "$work/band_alone.err")"

switch_run unreachable_level --from-ratio 18 --from-band 11 --ratio 10 --band 5 \
    --preset-period-pct -90 "${switch_model[@]}"
holds "preset level out of the table status 2" "s == 2" s="$(status unreachable_level)"
holds "preset level out of the table message" "m > 0" \
    m="$(grep -c 'has no vctrl where its period' "$work/unreachable_level.err")"


# A loop capacitor 145 times larger: every window still holds its reference
# edge, so lock is flagged, but G is 0.002 and the error cannot fall to 5 ps
# within 200 reference periods.
close_run slow_loop --ratio 10 --band 5 --line "$work/line.dat" --pump "$work/pump.dat" \
    --vdd "$vdd" --cloop 100e-12 --leakage 0 --bias-start 100e-9
holds "slow loop status 1" "s == 1" s="$(status slow_loop)"
absent "slow loop prints no lock_ns" lock_ns slow_loop
holds "slow loop names the phase error on stderr" "m > 0" m="$(grep -c 'within 5 ps' "$work/slow_loop.err")"
printed "slow loop still prints the lock flag" lock_flag_ns slow_loop

# Band 0 runs at 2.52 GHz at most, short of 4.5 GHz
close_run unreachable --ratio 18 --band 0 "${slow_model[@]}"
holds "unreachable band status 1 or 2" "s == 1 || s == 2" s="$(status unreachable)"
holds "unreachable band message" "m > 0" m="$(grep -c 'does not reach 4.5 GHz' "$work/unreachable.err")"
absent "unreachable band prints no lock_ns" lock_ns unreachable

close_run no_band --ratio 18 "${slow_model[@]}"
holds "missing --band status 2" "s == 2" s="$(status no_band)"
holds "missing --band message" "m > 0" m="$(grep -c -- '--band is required' "$work/no_band.err")"

if [ "$failures" -gt 0 ]; then
    echo "close: $failures checks failed"
    exit 1
fi
echo "close: every check passed"
