# COMMON LOOK

set terminal png size 640,400 font "DejaVuSans,9" linewidth 1.5
set output out
set grid lc rgb "#dddddd"
set border lc rgb "#444444"
set key top right box opaque
set linetype 1 lc rgb "#1f5fa8"
set linetype 2 lc rgb "#c8501e"
set linetype 3 lc rgb "#6b6b6b" dashtype 2
