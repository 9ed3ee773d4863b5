# Draws doc/saving_per_corner.png (make plots)

data = "build/plots/data/saving_per_corner.dat"

load "doc/plots/style.gp"
set output "doc/saving_per_corner.png"

set title "Supply charge saved by recycling, 1010 at 200 Mb/s"
set xlabel "Corner"
set ylabel "Saving against rc_en low (%)"
set xrange [-0.6:3.6]
set yrange [0:32]
set ytics 5
set grid noxtics
set style fill solid 0.6 noborder
set boxwidth 0.6
set key right top

# mark the limits in front of the bars, 20% over the typical bar only
set arrow 1 from -0.5, 20 to 0.5, 20 nohead front lc rgb "#c0392b" lw 2 dt 2
set arrow 2 from graph 0, first 12 to graph 1, first 12 nohead front lc rgb "#000000" lw 2 dt 2
set label 3 "txcore extracted, signoff sim signoff/sagrel.toml save1010 --corner typical,slow,fast,cold --samples 0" at screen 0.01, 0.025 font ",8" tc rgb "#606060"

plot data using 0:2:xtic(1) with boxes lc rgb "#1f5fa8" notitle, \
     ""   using 0:2:(sprintf("%.1f%%", $2)) with labels offset 0, 0.8 notitle, \
     NaN with lines lc rgb "#c0392b" lw 2 dt 2 title "limit 20% at typical", \
     NaN with lines lc rgb "#000000" lw 2 dt 2 title "limit 12% at every corner"
