# ------------------------------------------------------------------------------
# close.sh    Replay of the controller's close, and the whole close
# ------------------------------------------------------------------------------
# Sourced by benches/loop.sh, whose settings and shared parts it uses.

# ==============================================================================
# Controller's close
# ==============================================================================
# The controller searches with preset holding vctrl at vmid, so its Icarus run
# takes the line alone at vdd/2 in every band, loaded as in the model's tables
# and counting at N = 18, which both ratios share. It gives the searched band
# and every pin change of the close.

vmid_line() {
    levels=$(awk -v v="$supply" 'BEGIN { printf "%.4f", v / 2 }')
    table_generic
    cp line.generic line.estimate
    table_line_start
    local code
    for code in $(seq 0 15); do table_band "$code" "$iline"; done
    { echo "# line alone at vdd/2 at $SIGNOFF_CORNER: band, period (s)"
      awk 'NR > 2 { print $1, $3 }' line.tab; } > vmid.txt
}

controller_close() {
    bash "$root/benches/close.sh" ../search/vmid.txt "$ratio" > close.txt 2> close.err \
        || { cat close.err >&2; echo "loop: the controller's close failed at N = $ratio" >&2; exit 1; }
    band=$(awk '$1 == "band_searched" { print $3 }' close.txt)
    close_ps=$(awk '$1 == "close_ps" { print $3 }' close.txt)
    pump_ps=$(awk '$1 == "pump_en_ps" { print $3 }' close.txt)
    [ -n "$band" ] && [ -n "$close_ps" ] && [ -n "$pump_ps" ] \
        || { echo "loop: the close at N = $ratio gave no band, close or pump_en time" >&2; exit 1; }
    pump_time=$(awk -v p="$pump_ps" -v c="$close_ps" -v d="$deck_close" -v l="$launch" \
        'BEGIN { printf "%.6g", (p - c) * 1e-12 + d + l }')
}

# Driver inputs that replay the pins of close.txt, the close on deck_close and
# each change a launch delay after its edge. Levels before the deck's start
# are its initial ones. timeline_pins [PIN=LEVEL ...] holds the pins named.
timeline_pins() {
    awk -v closing="$close_ps" -v deck="$deck_close" -v launch="$launch" -v holds="$*" '
        BEGIN {
            n = split("pd rst preset inj pump_en r0 r1 r2 band0 band1 band2 band3", pin, " ")
            count = split(holds, hold, " ")
            for (k = 1; k <= count; ++k) { split(hold[k], part, "="); held[part[1]] = part[2] } }
        $1 == "pins" {
            t = ($2 - closing) * 1e-12 + deck + launch
            level["pd"] = $3; level["rst"] = $4; level["preset"] = $5
            level["inj"] = $6; level["pump_en"] = $7
            for (b = 0; b < 3; ++b) level["r" b] = int($8 / 2 ^ b) % 2
            for (b = 0; b < 4; ++b) level["band" b] = int($9 / 2 ^ b) % 2
            for (k = 1; k <= n; ++k) {
                name = pin[k]
                if (name in held) level[name] = held[name]
                if (t <= 0 || !(name in last)) { first[name] = level[name]; last[name] = level[name]; continue }
                if (level[name] != last[name]) {
                    wave[name] = wave[name] sprintf(" %.6g %s %.6g %s", t, last[name] ? "{vdd}" : 0,
                                                    t + 50e-12, level[name] ? "{vdd}" : 0)
                    last[name] = level[name] } } }
        END {
            if (!(1 in pin) || !("pd" in first)) { print "loop: close.txt has no pins lines" > "/dev/stderr"; exit 1 }
            for (k = 1; k <= n; ++k) {
                name = pin[k]
                printf "v%sin %sin 0 pwl(0 %s%s)\n", name, name, first[name] ? "{vdd}" : 0, wave[name]
                printf "xd%s drive 0 %sin %s driver\n", name, name, name } }' close.txt
}

# Whole close: vctrl at the bias's vmid with preset on, every pin as the
# controller drives it, and a stop past the model's lock time
close_run() {
    local lock_ns first_error release preset_hz
    lock_ns=$(awk '$1 == "lock_ns" { print $3 }' settle.txt)
    first_error=$(awk '$1 == "first_error_ps" { print $3 }' settle.txt)
    run_stop=$(awk -v d="$deck_close" -v lock="$lock_ns" -v t="$reference_period" -v extra="$close_extra_cycles" \
        'BEGIN { cycles = int(1.5 * lock * 1e-9 / t + 0.999) + extra; printf "%.6g", d + cycles * t + 1e-9 }')
    release=$(awk -v d="$deck_close" -v l="$launch" 'BEGIN { print d + l }')
    preset_hz=$(awk -v n="$ratio" -v t="$reference_period" -v e="$first_error" 'BEGIN { print n / (t + e * 1e-12) }')
    clock_gate=shut
    starting_point "$vmid"
    clock_gate=flag
    run_loop "--close $pump_time --release $release --preset-freq $preset_hz"
    awk 'NR == 1 || NR % 20 == 2 { print $1, $9 }' loop.dat > vctrl.dat
    clock_gate=open

    # Tile clock off from the close to the first rising edge of clk_out
    awk -v closing="$deck_close" -v half="$(awk -v v="$supply" 'BEGIN { print v / 2 }')" '
        NR == 1 { for (k = 1; k <= NF; ++k) if ($k == "clk_out") column = k; next }
        column && $1 > closing && last != "" && last < half && $column >= half {
            printf "clock_off_ns = %.3f\n", (time + (half - last) / ($column - last) * ($1 - time) - closing) * 1e9
            found = 1; exit }
        column { time = $1; last = $column }
        END { if (!found) { print "loop: clk_out never rose after the close" > "/dev/stderr"; exit 1 } }' \
        loop.dat >> figures.txt || exit 1
}
