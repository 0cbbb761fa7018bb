#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_standin.sh    Development loop with behavioural stand-ins
# ------------------------------------------------------------------------------
# Usage: dev/run_standin.sh FOLDER pump [bias]
# Closes the loop at tt with the named blocks as stand-ins and the rest as
# transistors, in FOLDER, and measures it.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=$1; shift
mkdir -p "$folder"
cd "$folder"
printf 'set num_threads=1\nosdi %s\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
includes="" names=""
for block in pfd pump loopcap line counter bias buffer; do
    if [[ " $* " == *" $block "* ]]; then
        includes+=".include $root/dev/standin_$block.sp"$'\n'
        names+="$block "
    else
        includes+=".include $root/cells/$block.sp"$'\n'
    fi
done
awk -v inc="$includes" -v names="${names% }" '
    /^\.include \.\.\/cells\// { next }
    /STANDIN_INCLUDES/ { printf "%s", inc; next }
    { gsub("STANDINS", names); gsub("PDK_ROOT", ENVIRON["PDK_ROOT"]); gsub("\\.\\./top/", "'"$root"'/top/"); print }
' "$root/dev/loop_standin.sp" > loop.sp
ngspice -b loop.sp > loop.log 2>&1
sed -i '1s/hitv/hit /' loop_standin.dat
"$root/build/bin/pelmeas" loop loop_standin.dat --ratio 18 --vdd 0.7 --close 7e-9 --errors errors.dat
