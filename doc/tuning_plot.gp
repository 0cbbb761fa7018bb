# ==============================================================================
# tuning_plot.gp    Tuning curves of the 16 bands at tt, ss and ff
# ==============================================================================
# gnuplot -e "run='DIR'; out='FILE.png'" doc/tuning_plot.gp
# DIR is the spec folder of a signoff run, holding line/CORNER/line.dat as the
# line bench writes it (index, band, vctrl, frequency in Hz).

if (!exists("run") || !exists("out")) {
    print "tuning_plot: set run and out"
    exit status 2
}
if (!exists("title")) title = "Tuning curves of the line bench"

corners = "tt ss ff"
labels  = "'tt, 0.700 V, 25 C' 'ss, 0.665 V, 125 C' 'ff, 0.735 V, -40 C'"
do for [c in corners] {
    file = run . "/line/" . c . "/line.dat"
    if (system("test -s " . file . " && echo ok") ne "ok") {
        print "tuning_plot: " . file . " is missing"
        exit status 1
    }
}

set terminal pngcairo size 1200,460 font "sans,10"
set output out
set multiplot layout 1,3 title title

set grid
set xrange [0.25:0.76]
set yrange [0.5:9.5]
set xtics 0.1
set xlabel "vctrl (V)"
set key off
set palette defined (0 "#1f4e9c", 7.5 "#2a9d8f", 15 "#b03020")
set cbrange [0:15]
unset colorbox

# Pump window and the output range
set object 1 rectangle from 0.30, graph 0 to 0.40, graph 1 fillcolor rgb "#e8e8e8" fillstyle solid noborder behind
set arrow 1 from graph 0, first 2.5 to graph 1, first 2.5 nohead dashtype 2 lc rgb "gray30"
set arrow 2 from graph 0, first 4.5 to graph 1, first 4.5 nohead dashtype 2 lc rgb "gray30"

do for [k = 1:3] {
    c = word(corners, k)
    file = run . "/line/" . c . "/line.dat"
    set title word(labels, k)
    if (k == 1) { set ylabel "frequency (GHz)" } else { unset ylabel }
    if (k == 1) {
        set label 1 "band 15" at first 0.68, first 7.4 right font "sans,9"
        set label 2 "band 0" at first 0.68, first 2.2 right font "sans,9"
    } else {
        unset label 1
        unset label 2
    }
    plot for [b = 0:15] sprintf("< awk 'NR > 1 && $2 == %d' %s", b, file) using 3:($4 / 1e9):(b) \
         with linespoints pt 7 ps 0.5 lw 1.2 lc palette
}

unset multiplot
