# Draws doc/offset_histogram.png (make plots)

data = "build/plots/data/offset_histogram.dat"
limit = 10

load "doc/plots/style.gp"
set output "doc/offset_histogram.png"

# read count, mean and sigma from the second block
stats data index 1 using 1 nooutput
count = STATS_max
stats data index 1 using 2 nooutput
mean = STATS_max
stats data index 1 using 3 nooutput
sigma = STATS_max

set title "Receiver input-referred offset, tt, 1.08 V, 27 C, 0.2 V common mode"
set xlabel "Offset (mV)"
set ylabel "Samples per 1 mV bin"
set xrange [-20:12]
set yrange [0:10]
set xtics 2
set ytics 1
set grid noxtics
set style fill solid 0.6 border rgb "#ffffff"
set key left top

set label 1 sprintf("limit: sigma at most %d mV", limit) at graph 0.02, graph 0.68
set label 2 "rx schematic, signoff sim signoff/sagrel.toml offset --corner typical --at vdd=1.08 --samples 50" at screen 0.01, 0.025 font ",8" tc rgb "#606060"

# normal density with the same mean and sigma, scaled to the bins
normal(x) = count / (sigma * sqrt(2 * pi)) * exp(-0.5 * ((x - mean) / sigma) ** 2)
set samples 200

plot data index 0 using 2:(1) bins binrange [-20:12] binwidth=1 with boxes lc rgb "#1f5fa8" \
         title sprintf("%d fixed-seed samples, mean %.2f mV, sigma %.2f mV", count, mean, sigma), \
     normal(x) with lines ls 2 title "normal, same mean and sigma"
