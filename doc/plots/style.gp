# Datasheet plot style

set terminal pngcairo size 640,400 font "DejaVu Sans,10" linewidth 1.5
set termoption noenhanced
set bmargin 4.5
set grid lc rgb "#d0d0d0" lw 0.5
set key box opaque samplen 2
set style line 1 lc rgb "#1f5fa8" lw 1.5
set style line 2 lc rgb "#c0392b" lw 1.5
set style line 3 lc rgb "#2e8b3a" lw 1.5
set style line 4 lc rgb "#707070" lw 1.2 dt 2
set style line 9 lc rgb "#000000" lw 1.2 dt 3
