#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# area.sh    Area estimate of the analog blocks before layout
# ------------------------------------------------------------------------------
# Usage: doc/area.sh [CELLS_DIR]
# Reads the leaf blocks from CELLS_DIR (cells by default) and prints one table
# row a block. Wire loads ({cwire}) are parasitics, not drawn capacitors, and
# are left out.
set -euo pipefail

cells=${1:-cells}
blocks="pfd pump loopcap line counter bias buffer"

# Area of one fin for one finger: a 54 nm gate pitch by the 270 nm row of the
# kit's 7.5-track cells, which holds three active fins of each type.
fin_area_um2=0.00243

# Assumed density of a metal finger capacitor, in fF/um^2
cap_density=5

for block in $blocks; do
    [ -s "$cells/$block.sp" ] || { echo "area: $cells/$block.sp is missing" >&2; exit 1; }
done

# ==============================================================================
# Totals of each block through its subcircuits
# ==============================================================================

for block in $blocks; do
    # Continuation lines joined, comments dropped
    awk '/^\+/ { line = line " " substr($0, 2); next }
         { if (line != "") print line; line = $0 }
         END { if (line != "") print line }' "$cells/$block.sp" \
    | sed -e 's/[$;].*//' -e '/^\*/d'
done | awk -v blocks="$blocks" -v fin_area="$fin_area_um2" -v density="$cap_density" '
    function scaled(text,    number, suffix, factor) {
        number = text; sub(/[a-zA-Z]+$/, "", number)
        suffix = tolower(substr(text, length(number) + 1))
        factor = 1
        if (suffix ~ /^meg/) factor = 1e6
        else if (suffix ~ /^f/) factor = 1e-15
        else if (suffix ~ /^p/) factor = 1e-12
        else if (suffix ~ /^n/) factor = 1e-9
        else if (suffix ~ /^u/) factor = 1e-6
        else if (suffix ~ /^m/) factor = 1e-3
        else if (suffix ~ /^k/) factor = 1e3
        else if (suffix != "") { bad = "unknown suffix in " text; return 0 }
        return number * factor
    }

    # A value is a number, or {X}, {X*cscale} or {X*rscale} with X a number or
    # a parameter of the subcircuit. Corner scales are taken at 1.
    function value(text, scope,    inner) {
        inner = text
        gsub(/[{}]/, "", inner)
        sub(/\*[cr]scale$/, "", inner)
        if ((scope, inner) in param) return param[scope, inner]
        if (inner ~ /^[0-9.]+([eE][-+]?[0-9]+)?[a-zA-Z]*$/) return scaled(inner)
        bad = "cannot evaluate " text " in " scope
        return 0
    }

    function field(line, key,    count, part, k) {
        count = split(line, part, /[ \t]+/)
        for (k = 1; k <= count; ++k) if (index(part[k], key "=") == 1) return substr(part[k], length(key) + 2)
        return ""
    }

    # Fins, capacitance and resistance of one instance of a subcircuit, with
    # the parameter overrides given as "name=value ..."
    function walk(name, overrides,    count, part, k, pair, line, kind, nfin, nf, child, args, n, words) {
        if (!(name in defined)) { bad = "subcircuit " name " is not defined"; return }
        count = split(defaults[name] " " overrides, part, / +/)
        for (k = 1; k <= count; ++k) {
            if (part[k] == "") continue
            split(part[k], pair, "=")
            param[name, pair[1]] = scaled(pair[2])
        }
        for (n = 1; n <= lines[name]; ++n) {
            line = body[name, n]
            kind = toupper(substr(line, 1, 1))
            words = split(line, part, /[ \t]+/)
            if (kind == "N") {
                nfin = field(line, "nfin"); nf = field(line, "nf")
                nfin = nfin == "" ? 1 : value(nfin, name)
                nf = nf == "" ? 1 : value(nf, name)
                fins += nfin * nf; devices += 1
            } else if (kind == "C") {
                if (part[4] ~ /cwire/) continue
                capacitance += value(part[4], name)
            } else if (kind == "R") {
                resistance += value(part[4], name)
            } else if (kind == "X") {
                child = ""; args = ""
                for (k = 2; k <= words; ++k) {
                    if (part[k] ~ /=/) args = args " " part[k]
                    else child = part[k]
                }
                walk(child, args)
            } else {
                bad = "line of unknown kind in " name ": " line
            }
        }
    }

    /^[ \t]*$/ { next }
    tolower($1) == ".subckt" {
        stack[++depth] = $2; defined[$2] = 1; lines[$2] = 0; defaults[$2] = ""
        for (k = 3; k <= NF; ++k) if ($k ~ /=/) defaults[$2] = defaults[$2] " " $k
        next
    }
    tolower($1) == ".ends" { --depth; next }
    /^\./ { next }
    depth > 0 { sub(/^[ \t]+/, ""); body[stack[depth], ++lines[stack[depth]]] = $0 }

    END {
        printf "| %-8s | %7s | %6s | %14s | %9s | %14s | %10s | %13s |\n", "Block", "Devices", "Fins", "Fin area, um2", \
               "C, pF", "Cap area, um2", "Area, um2", "R, kOhm"
        printf "|----------|---------|--------|----------------|-----------|----------------|------------|---------------|\n"
        count = split(blocks, block, " ")
        for (b = 1; b <= count; ++b) {
            fins = 0; devices = 0; capacitance = 0; resistance = 0
            walk(block[b], "")
            if (bad != "") { print "area: " bad > "/dev/stderr"; exit 1 }
            device_area = fins * fin_area
            cap_area = capacitance * 1e15 / density
            printf "| %-8s | %7d | %6d | %14.1f | %9.3f | %14.1f | %10.1f | %13.1f |\n", block[b], devices, fins, \
                   device_area, capacitance * 1e12, cap_area, device_area + cap_area, resistance / 1e3
            total_devices += devices; total_fins += fins; total_device += device_area
            total_c += capacitance; total_cap += cap_area; total_r += resistance
        }
        printf "| %-8s | %7d | %6d | %14.1f | %9.3f | %14.1f | %10.1f | %13.1f |\n", "total", total_devices, total_fins, \
               total_device, total_c * 1e12, total_cap, total_device + total_cap, total_r / 1e3
    }'
