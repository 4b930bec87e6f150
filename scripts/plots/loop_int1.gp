# gnuplot -e "phase2='P2.txt'; phase1='P1.txt'; out='PLOT.png'; quantity='gain'" scripts/plots/loop_int1.gp
load "scripts/plots/style.gp"

set logscale x
set format x "10^{%L}"
set xlabel "frequency (Hz)"
if (quantity eq "gain") {
    set title "OTA1 loop gain in the first integrator, tt" noenhanced
    set ylabel "loop gain (dB)"
    reference = 0
} else {
    set title "OTA1 loop phase in the first integrator, tt" noenhanced
    set ylabel "loop phase (deg)"
    reference = -180
}
set arrow from graph 0, first reference to graph 1, first reference nohead lt 3

plot phase2 using 1:2 with lines lt 1 title "phase 2, integrating", \
     phase1 using 1:2 with lines lt 2 title "phase 1, holding"
