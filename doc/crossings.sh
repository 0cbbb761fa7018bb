#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# crossings.sh    Tables of the block benches at the crossings
# ------------------------------------------------------------------------------
# Usage: doc/crossings.sh CI_VALUES.csv [CROSSINGS] [OUTPUT]
# CI_VALUES.csv is spec/values.csv of the CI run of commit 0ebaac0, CROSSINGS
# the folder that make crossings fills (build/crossings), and OUTPUT the page
# written (doc/crossings.md). The section "Findings" of an existing OUTPUT is
# kept, because it is written by hand. A run that is missing or unfinished,
# or that printed no figure, is shown as a miss, and the script then exits
# non-zero after writing the page.
set -euo pipefail

usage="usage: doc/crossings.sh CI_VALUES.csv [CROSSINGS] [OUTPUT]"
ci_values=${1:?$usage}
crossings=${2:-build/crossings}
output=${3:-doc/crossings.md}
limits=signoff/pelmdll.limits.toml
[ -s "$ci_values" ] || { echo "crossings: $ci_values is missing or empty" >&2; exit 1; }
[ -s "$limits" ] || { echo "crossings: $limits is missing or empty" >&2; exit 1; }
[ -s "$crossings/commit" ] || { echo "crossings: $crossings/commit is missing" >&2; exit 1; }

python3 - "$ci_values" "$crossings" "$output" "$limits" <<'EOF'
import csv, glob, os, re, sys, tomllib

ci_path, folder, output, limits_path = sys.argv[1:5]
commit = open(os.path.join(folder, "commit")).read().strip()

# ---- Benches and checks ------------------------------------------------------
# Aims that are not rows of the limits but that the architecture sets for a
# block, as (figure, low, high, source); None leaves that side open.
benches = ["line", "bandstep", "window", "pfd", "pump", "loopcap", "counter", "bias", "buffer"]
aims = {
    "pfd":     [("reset_ps", 30, 40, "PFD reset delay, architecture Section 4"),
                ("en_off_ok", 1, None, "both outputs off while en is low")],
    "pump":    [("casc_up_margin_mv", 0, None, "up cascode over 4kT/q, DR-25"),
                ("casc_dn_margin_mv", 0, None, "down cascode over 4kT/q, DR-25"),
                ("rout_up_mohm", 1, None, "output resistance, architecture Section 6"),
                ("rout_dn_mohm", 1, None, "output resistance, architecture Section 6")],
    "loopcap": [("leak_na", None, 5, "leakage onto vctrl, architecture Section 6"),
                ("preset_ns", None, 8, "preset of two reference cycles"),
                ("preset_high_ns", None, 8, "preset of two reference cycles")],
    "bias":    [("startup_ns", None, 200, "bias start-up in the cold-start budget")],
    "counter": [("speed_margin", 1, None, "divides 1.1 times band 15 at vdd, DR-26")],
    "window":  [(f"width_b{band}", 0.3125, 0.4375, "3T/8 within T/16") for band in (0, 8, 15, 13)]
             + [(f"centre_b{band}", -0.0625, 0.0625, "own edge within T/16") for band in (0, 8, 15, 13)]
             + [(name, 1, 1, "one fb edge a period") for name in ("fb_centred", "fb_early", "fb_late")]
             + [("hit_early", 0, 0, "no hit outside"), ("hit_inside", 1, 1, "hit inside"),
                ("hit_late", 0, 0, "no hit outside"), ("outage_ring_ok", 1, 1, "ring runs through an outage"),
                ("outage_tc_ok", 1, 1, "tc runs through an outage"), ("outage_hit", 0, 0, "no hit in an outage")]
             + [("inj_toggles_inside", 1, 1, "each inj change reaches the line inside its window"),
                ("inj_off_kept", 1, 1, "inj falling inside a window keeps its injection, DR-12"),
                ("inj_off_taken", 1, 1, "the next window passes the own edge"),
                ("inj_on_kept", 1, 1, "inj rising inside a window injects nothing there, DR-12"),
                ("inj_on_taken", 1, 1, "the next window injects"),
                ("inj_shortest", 0.9, None, "no clk period below 0.9 T through the toggles"),
                ("late_ld_clean", 1, 1, "one band code a count after a code change at a late injection"),
                ("late_ld_shortest", 0.9, None, "no clk period below 0.9 T after the code change")],
}
crossing_names = {"ss": "ss, -40 C, 0.665 V", "ff": "ff, 125 C, 0.665 V"}

# ---- Limits ------------------------------------------------------------------
with open(limits_path, "rb") as handle:
    limits = tomllib.load(handle)
rows = {}
for spec in limits.get("spec", []):
    bench, _, figure = spec["figure"].partition(".")
    if "min" not in spec and "max" not in spec:
        sys.exit(f"crossings: row {spec['name']} has no limit")
    rows[(bench, figure)] = spec

# ---- CI values ---------------------------------------------------------------
ci = {}
with open(ci_path, newline="") as handle:
    reader = csv.reader(handle)
    if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
        sys.exit(f"crossings: {ci_path} does not start with the columns of a values file")
    for line in reader:
        if len(line) != 5:
            sys.exit(f"crossings: {ci_path} has a line of {len(line)} fields")
        ci[(line[0], line[1])] = float(line[2])

# ---- Crossing runs -----------------------------------------------------------
def printed(path):
    figures = {}
    for line in open(path, errors="replace"):
        match = re.match(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures

def errors(path):
    found = []
    for line in open(path, errors="replace"):
        if re.match(r"^(error|Error|ERROR)\b", line) or "timestep too small" in line:
            found.append(line.strip())
    return found

runs = {}
missing = []
for bench in benches:
    for corner in ("ss", "ff"):
        run = os.path.join(folder, f"{bench}-{corner}")
        logs = sorted(glob.glob(os.path.join(run, "spec", bench, "*", "run.log")))
        if len(logs) != 1 or not os.path.exists(os.path.join(run, "spec", "values.csv")):
            missing.append(f"{bench}-{corner}")
            runs[(bench, corner)] = ({}, ["not run, or the run did not finish"], {"temp": "?", "vdd": "?"}, {})
            continue
        figures = printed(logs[0])
        problems = errors(logs[0])
        post = os.path.join(os.path.dirname(logs[0]), "post.log")
        if os.path.exists(post):
            figures.update(printed(post))
            problems += errors(post)
        deck = open(os.path.join(os.path.dirname(logs[0]), "run.sp"), errors="replace").read()
        settings = dict(re.findall(r"(?m)^\.param (cscale|rscale)=(\S+)", deck))
        temp = re.search(r"(?m)^\.temp (\S+)", deck)
        vdd = re.search(r"(?m)^\.param vdd=(\S+)", deck)
        settings["temp"] = temp.group(1) if temp else "?"
        settings["vdd"] = vdd.group(1) if vdd else "?"
        values = {}
        table = os.path.join(run, "spec", "values.csv")
        if os.path.exists(table):
            with open(table, newline="") as handle:
                for line in list(csv.reader(handle))[1:]:
                    if len(line) == 5:
                        values[line[0]] = float(line[2])
        runs[(bench, corner)] = (figures, problems, settings, values)

# ---- Tables ------------------------------------------------------------------
def number(value):
    return "" if value is None else f"{value:.4g}"

def bound_text(low, high, unit=""):
    unit = f" {unit}" if unit else ""
    if low is not None and low == high:
        return f"equal to {low:g}{unit}"
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"

def verdict(value, low, high):
    if value is None:
        return "miss (no figure)"
    if (low is not None and value < low) or (high is not None and value > high):
        return "miss"
    return "met"

misses = []
sections = []
for number_of_bench, bench in enumerate(benches, 1):
    lines = []
    names = []
    for corner in ("ss", "ff"):
        for name in runs[(bench, corner)][0]:
            if name not in names and not re.search(r"_band_\d+_", name):
                names.append(name)
    row_names = [figure for (owner, figure) in rows if owner == bench]
    for figure in row_names:
        if figure not in names:
            names.insert(0, figure)
    checks = {figure: (low, high, source) for figure, low, high, source in aims.get(bench, [])}
    names.sort(key=lambda name: 0 if (bench, name) in rows else 1 if name in checks else 2)
    lines.append(f"### 2.{number_of_bench} {bench}")
    lines.append("")
    for corner in ("ss", "ff"):
        figures, problems, settings, _ = runs[(bench, corner)]
        passives = ", ".join(f"{key} {settings[key]}" for key in ("cscale", "rscale") if key in settings)
        if f"{bench}-{corner}" in missing:
            lines.append(f"The {corner} crossing has no finished run.")
            continue
        lines.append(f"The {corner} crossing ran at {settings['temp']} C and {settings['vdd']} V with {passives or 'no passive named in the deck'} (signoff sim of commit {commit}).")
        for problem in problems[:2]:
            lines.append(f"Its log reports `{problem}`.")
    lines.append("")
    lines.append("The figures of both crossings are listed below, beside the corners of the CI run where the figure carries a row.")
    lines.append("")
    lines.append("| Figure | ss crossing | ff crossing | CI tt | CI ss | CI ff | Limit or aim | ss | ff |")
    lines.append("|---|---|---|---|---|---|---|---|---|")
    for name in names:
        cells = []
        for corner in ("ss", "ff"):
            figures, _, _, values = runs[(bench, corner)]
            cells.append(figures.get(name))
        spec = rows.get((bench, name))
        corner_cells = ["", "", ""]
        limit = ""
        marks = ["", ""]
        if spec:
            corner_cells = [number(ci.get((spec["name"], corner))) for corner in ("tt", "ss", "ff")]
            low, high = spec.get("min"), spec.get("max")
            limit = f"{spec['name']}: {bound_text(low, high, spec.get('unit', ''))}"
            for index, corner in enumerate(("ss", "ff")):
                value = runs[(bench, corner)][3].get(spec["name"], cells[index])
                cells[index] = value
                marks[index] = verdict(value, low, high)
                if marks[index] != "met":
                    misses.append((bench, corner, name, value, limit))
        elif name in checks:
            low, high, source = checks[name]
            limit = f"{bound_text(low, high)} ({source})"
            for index, corner in enumerate(("ss", "ff")):
                marks[index] = verdict(cells[index], low, high)
                if marks[index] != "met":
                    misses.append((bench, corner, name, cells[index], limit))
        lines.append(f"| {name} | {number(cells[0])} | {number(cells[1])} | " + " | ".join(corner_cells)
                     + f" | {limit} | {marks[0]} | {marks[1]} |")
    for corner in ("ss", "ff"):
        figures, problems, _, _ = runs[(bench, corner)]
        if problems or not figures:
            misses.append((bench, corner, "run", None, problems[0] if problems else "no figure printed"))
    sections.append("\n".join(lines))

# ---- Page --------------------------------------------------------------------
kept = ""
if os.path.exists(output):
    text = open(output).read()
    start = text.find("\n## 3 Findings")
    if start >= 0:
        kept = text[start + 1:].rstrip() + "\n"

page = [f"<!-- Generated by doc/crossings.sh from the crossing runs (signoff sim of commit {commit}) and the values of the CI run of commit 0ebaac0; Section 3 is kept by hand. -->",
        "",
        "# Block benches at the crossings",
        "",
        "## 1 Runs",
        "",
        f"Each block's shortest bench was run once by signoff sim of commit {commit} at the two crossings of the ranges: ss at -40 C and ff at 125 C, both at 0.665 V, with the passives meant to sit at the end opposite to the transistors (0.8 at ss, 1.2 at ff).",
        "The line bench carries the range and overlap rows and is run beside its short benches, bandstep and window.",
        "The CI columns hold the tt, ss and ff figures of the CI run of commit 0ebaac0 where the figure carries a row, and per-band figures are left out.",
        "",
        "tool: signoff sim refuses --at for a parameter that a deck names only inside its cells (\"the deck of bench line never uses {rscale}\"). "
        "Each bench is therefore given only the passives that its own deck names, and the others keep the corner's value (1.2 at ss, 0.8 at ff), as the run line of each table states.",
        "",
        "## 2 Figures",
        ""]
page.append("\n\n".join(sections))
page.append("")
page.append(f"### 2.{len(benches) + 1} Misses")
page.append("")
if misses:
    page.append("The figures that miss a row or an aim at a crossing are listed below.")
    page.append("")
    page.append("| Bench | Crossing | Figure | Value | Limit or aim |")
    page.append("|---|---|---|---|---|")
    for bench, corner, name, value, limit in misses:
        page.append(f"| {bench} | {crossing_names[corner]} | {name} | {number(value) or 'none'} | {limit} |")
else:
    page.append("No figure misses a row or an aim at the crossings.")
page.append("")
if kept:
    page.append(kept)
temporary = output + ".new"
with open(temporary, "w") as handle:
    handle.write("\n".join(page).rstrip() + "\n")
os.replace(temporary, output)
if missing:
    sys.exit("crossings: no finished run of " + ", ".join(missing))
EOF
