# ==============================================================================
# lock_plot.gp    Lock transient of the whole close, vctrl and phase error
# ==============================================================================
# gnuplot -e "run='DIR'; out='FILE.png'; title='...'" doc/lock_plot.gp
# DIR is the run folder of the close bench at N = 18, holding vctrl.dat and
# errors.dat as the bench writes them.

if (!exists("run") || !exists("out")) {
    print "lock_plot: set run and out"
    exit status 2
}
if (!exists("title")) title = "Lock from the controller's close"

vctrl_file  = run . "/vctrl.dat"
errors_file = run . "/errors.dat"
if (system("test -s " . vctrl_file . " && test -s " . errors_file . " && echo ok") ne "ok") {
    print "lock_plot: " . vctrl_file . " or " . errors_file . " is missing"
    exit status 1
}

set terminal pngcairo size 720,520 font "sans,10"
set output out
set multiplot layout 2,1 title title

set grid
set xrange [0:*]
set key off
set lmargin 10

set ylabel "vctrl (V)"
set format x ""
plot vctrl_file every ::1 using ($1 * 1e9):2 with lines lw 1.5 lc rgb "#1f4e9c"

set format x "%g"
set xlabel "time (ns)"
set ylabel "phase error (ps)"
set yzeroaxis
plot errors_file every ::1 using ($1 * 1e9):($2 * 1e12) with linespoints pt 7 ps 0.6 lc rgb "#b03020", \
     5 with lines dt 2 lc rgb "gray40", -5 with lines dt 2 lc rgb "gray40"

unset multiplot
