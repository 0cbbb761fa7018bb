# ==============================================================================
# phase_noise_plot.gp    Phase noise by source at ss from the model bench
# ==============================================================================
# gnuplot -e "run='DIR'; out='FILE.png'" doc/phase_noise_plot.gp
# DIR is the spec folder of a signoff run, holding model/ss/phase_noise.tab as
# the model bench writes it (a comment, a header line, then offset in Hz and
# dBc/Hz of line, pump, bias, reference, buffer, total, free-running line).

if (!exists("run") || !exists("out")) {
    print "phase_noise_plot: set run and out"
    exit status 2
}
if (!exists("title")) title = "Phase noise by source at ss, 4.5 GHz (estimate)"

table = run . "/model/ss/phase_noise.tab"
if (system("test -s " . table . " && echo ok") ne "ok") {
    print "phase_noise_plot: " . table . " is missing"
    exit status 1
}
if (system("awk '!/^#/ { print $1; exit }' " . table) ne "offset_hz") {
    print "phase_noise_plot: " . table . " has no header line"
    exit status 1
}

set terminal pngcairo size 760,480 font "sans,10"
set output out
set title title

set grid
set logscale x
set xrange [1:125]
set yrange [-150:-60]
set xlabel "offset (MHz)"
set ylabel "phase noise (dBc/Hz)"
set key outside right top box

data = "< awk '!/^#/ && $1 != \"offset_hz\"' " . table
plot data using ($1 / 1e6):2 with lines lw 1.5 lc rgb "#1f4e9c" title "line", \
     data using ($1 / 1e6):3 with lines lw 1.5 lc rgb "#2a9d8f" title "pump", \
     data using ($1 / 1e6):4 with lines lw 1.5 lc rgb "#e09020" title "line bias", \
     data using ($1 / 1e6):5 with lines lw 1.5 lc rgb "#8050a0" title "reference path", \
     data using ($1 / 1e6):6 with lines lw 1.5 lc rgb "#707070" title "buffer", \
     data using ($1 / 1e6):7 with lines lw 2.5 lc rgb "#b03020" title "total", \
     data using ($1 / 1e6):8 with lines lw 1.5 dt 2 lc rgb "black" title "line, free-running"
