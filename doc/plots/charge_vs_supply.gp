# Draws doc/charge_vs_supply.png (make plots)

data = "build/plots/data/charge_vs_supply.dat"
limit = 1.4

load "doc/plots/style.gp"
set output "doc/charge_vs_supply.png"

set title "Supply charge per bit, PRBS7 at 200 Mb/s, tt and 27 C"
set xlabel "Supply, vdd_drv = vdd_tx = vdd_rx (V)"
set ylabel "Charge per bit (pC)"
set xrange [1.05:1.35]
set yrange [0:1.6]
set xtics 0.06
set ytics 0.2
set key right bottom

# mark the limit
set arrow 1 from graph 0, first limit to graph 1, first limit nohead ls 9
set label 1 sprintf("limit %.1f pC at typical", limit) at 1.06, limit + 0.06
set label 2 "txcore extracted, signoff sim signoff/sagrel.toml prbs7 --corner typical --at vdd=1.08,...,1.32" at screen 0.01, 0.025 font ",8" tc rgb "#606060"

plot data using 1:2 with linespoints ls 1 pt 7 ps 0.8 title "all supply pins", \
     ""   using 1:2:(sprintf("%.3f", $2)) with labels offset 0, 1 notitle
