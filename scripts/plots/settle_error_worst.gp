# gnuplot -e "data='ERROR.txt'; out='PLOT.png'" scripts/plots/settle_error_worst.gp
load "scripts/plots/style.gp"

set title "Settling of the full step to the bottom of the swing, extracted, ss_hot" noenhanced
set xlabel "time from phase 2 (ns)"
set ylabel "distance from the final x1 (mV)"
set logscale y
set xrange [0:400]
set yrange [0.01:1000]
set format y "10^{%L}"

# the 0.1% band of a 0.6 V step and the 200 ns mark
set arrow from graph 0, first 0.6 to graph 1, first 0.6 nohead lt 3
set label "0.1% of a full step" at graph 0.02, first 0.8
set arrow from first 200, graph 0 to first 200, graph 1 nohead lt 3
set label "200 ns" at first 203, graph 0.95

unset key
plot data using 1:($2 > 0 ? $2 : NaN) with lines lt 1
