# gnuplot -e "data='X1D.txt'; out='PLOT.png'" scripts/plots/settle_worst.gp
load "scripts/plots/style.gp"

set title "First integrator after full steps, extracted, ss_hot" noenhanced
set xlabel "time (us)"
set ylabel "x1 differential (V)"
unset key
plot data using 1:2 with lines lt 1
