# Draws doc/link_bit_typical.png and doc/link_bit_slow.png (make plots)

if (!exists("corner")) corner = "typical"
data = "build/plots/data/link_bit_" . corner . ".dat"
where = (corner eq "slow") ? "ss, 1.08 V, 85 C, wcs passives" : "tt, 1.2 V, 27 C"

load "doc/plots/style.gp"
set output "doc/link_bit_" . corner . ".png"

# read the edge's figures from the second block
stats data index 1 using 2 nooutput
delay = STATS_max
stats data index 1 using 1 nooutput
edge = STATS_max

set title sprintf("One 0-to-1 bit of PRBS7 at 200 Mb/s, %s (%s)", corner, where)
set xlabel "Time from the d edge at " . sprintf("%.2f", edge) . " ns (ns)"
set ylabel "Voltage (V)"
set xrange [-2:8]
set yrange [-0.05:1.35]
set ytics 0.2
set key right center
set label 1 sprintf("d to rxout %.2f ns", delay) at delay + 0.15, 0.95
set arrow 1 from 0, 0.9 to delay, 0.9 heads size 0.08,25 lc rgb "#000000"
set label 2 "txcore extracted, signoff sim signoff/sagrel.toml prbs7 --corner " . corner . " --samples 0" at screen 0.01, 0.025 font ",8" tc rgb "#606060"

plot data index 0 using 1:2 with lines ls 4 title "d", \
     ""   index 0 using 1:3 with lines ls 1 title "far_p", \
     ""   index 0 using 1:4 with lines ls 2 title "far_n", \
     ""   index 0 using 1:5 with lines ls 3 title "rxout"
