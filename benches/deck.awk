# ==============================================================================
# deck.awk    A deck's own lines, as signoff reads them
# ==============================================================================
# Drops the title, comments, .end and the .include of cells/, and joins
# continuation lines. With load set, the one .param cwire line takes it, and
# with levels set, the one level plan of a control block takes those levels,
# each stepped through the bands in the deck's own direction for its place.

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
            if (load != "")
                held = ".param cwire=" load
            ++loads
        }
        if (levels != "" && held ~ /^compose[ \t]+levels[ \t]/) {
            held = "compose levels values " levels
            ++plans
        }
        if (levels != "" && held ~ /^compose[ \t]+downward[ \t]+values[ \t]/) {
            split(held, words)
            held = "compose downward values"
            for (k = 1; k <= count; ++k)
                held = held " " words[k + 3]
            if (words[count + 3] == "")
                ++short
            ++directions
        }
        print held
    }
    held = ""
}

BEGIN {
    count = split(levels, parts)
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
    if (levels != "" && (plans != 1 || directions != 1)) {
        print name ": the deck holds " plans + 0 " lines compose levels and " directions + 0 " lines compose downward, one each needed" > "/dev/stderr"
        failed = 1
    }
    if (short) {
        print name ": the deck gives fewer directions than the " count " levels asked for" > "/dev/stderr"
        failed = 1
    }
    exit failed
}
