# Draws doc/startup.png (make plots)

data = "build/plots/data/startup.dat"

load "doc/plots/style.gp"
set output "doc/startup.png"

# read the settling time of each case and the later supply's 90% point
stats data index 1 using 1 nooutput
settle_a0 = STATS_max
stats data index 1 using 4 nooutput
settle_a1 = STATS_max
stats data index 1 using 7 nooutput
settle_b0 = STATS_max
stats data index 1 using 10 nooutput
settle_b1 = STATS_max
stats data index 1 using 2 nooutput
ready = STATS_max

set xrange [0:250]
set yrange [-0.1:1.65]
set ytics 0.4
set key at graph 0.99, graph 0.68 right top font ",9" spacing 0.9
set grid
set arrow 1 from ready, graph 0 to ready, first 1.3 nohead ls 9

set multiplot layout 2, 1 title "Receiver start-up, tt, 1.2 V, 27 C" font ",10"

# order a, receiver supply first
set tmargin 1.5
set bmargin 1.5
set lmargin 9
set format x ""
set ylabel "Voltage (V)"
set label 1 "vdd_rx first" at graph 0.02, graph 0.9 font ",9"
set label 3 sprintf("settled in %.1f and %.1f ns (data 0, 1)", settle_a0, settle_a1) \
    at ready + 3, graph 0.9 font ",9"
plot data index 0 using 1:2 with lines ls 1 title "vdd_rx", \
     ""   index 0 using 1:3 with lines ls 2 title "vdd_tx, vdd_drv", \
     ""   index 0 using 1:4 with lines ls 3 dt 2 title "rxout, data 0", \
     ""   index 0 using 1:5 with lines ls 3 title "rxout, data 1", \
     NaN with lines ls 9 title "later supply at 90%"

# order b, transmitter supplies first
set tmargin 0.5
set bmargin 4.5
set format x "%g"
set xlabel "Time (ns)"
set label 1 "vdd_tx and vdd_drv first"
set label 3 sprintf("settled in %.1f and %.1f ns (data 0, 1)", settle_b0, settle_b1)
set label 2 "txcore extracted, signoff sim signoff/sagrel.toml startup --corner typical --samples 0" at screen 0.01, 0.025 font ",8" tc rgb "#606060"
plot data index 0 using 1:6 with lines ls 1 title "vdd_rx", \
     ""   index 0 using 1:7 with lines ls 2 title "vdd_tx, vdd_drv", \
     ""   index 0 using 1:8 with lines ls 3 dt 2 title "rxout, data 0", \
     ""   index 0 using 1:9 with lines ls 3 title "rxout, data 1", \
     NaN with lines ls 9 title "later supply at 90%"

unset multiplot
