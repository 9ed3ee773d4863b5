# SAGREL rule deck: latch-up tie distance and wide-metal spacing
#
# Run as: klayout -b -r layout/rules.drc -rd input=GDS [-rd report=LYRDB]

# Read the layout flat
raise "no input layout given (-rd input=GDS)" unless $input
raise "layout #{$input} does not exist" unless File.file?($input)
source($input)
report("SAGREL rules", $report) if $report
flat

activ = input(1, 0)
psd = input(14, 0)
nwell = input(31, 0)
metals = {
  "M1" => input(8, 0), "M2" => input(10, 0), "M3" => input(30, 0),
  "M4" => input(50, 0), "M5" => input(67, 0)
}
topmetal2 = input(134, 0)

# Count what the rules look at, so that an empty layout is seen
nplus = activ.not(psd).not(nwell)
ptap = activ.and(psd).not(nwell)
puts "rules: cell #{source.cell_name}, N+ outside NWell #{nplus.count} shapes, substrate ties #{ptap.count}"
metals.each { |name, layer| puts "rules: #{name} #{layer.count} shapes" }
puts "rules: TopMetal2 #{topmetal2.count} shapes"
if activ.is_empty? && metals.values.all?(&:is_empty?) && topmetal2.is_empty?
  raise "layout #{$input} holds no Activ and no metal in cell #{source.cell_name}"
end

# Flag one rule and print its count
def flag(name, found, text)
  found.output(name, text)
  puts "rule #{name}: #{found.count} violations"
end

# LU.b: every part of an N+ area outside an NWell lies within 20 um of a tie.
# A step-wise octagon growth stands in for the circle, so a point on a
# diagonal may be passed up to 8% beyond 20 um.
reach = ptap
20.times { reach = reach.sized(1.0.um, octagon_limit) }
flag("LU.b", nplus.not(reach), "N+ outside NWell farther than 20 um from a substrate tie")

# Space beside a wide line: any shape against a line wider than the width,
# over a parallel run longer than the run
def wide_space(name, layer, width, space, run)
  wide = layer.sized(-width / 2.0).sized(width / 2.0)
  found = layer.separation(wide, space.um, projection_limits(run.um + 0.001.um, nil))
  flag(name, found, "space under #{space} um beside a line wider than #{width} um over a run above #{run} um")
end

wide_space("M1.e", metals["M1"], 0.3, 0.22, 1.0)
%w[M2 M3 M4 M5].each { |name| wide_space("#{name}.e", metals[name], 0.39, 0.24, 1.0) }
metals.each { |name, layer| wide_space("#{name}.f", layer, 10.0, 0.6, 10.0) }
wide_space("TM2.bR", topmetal2, 5.0, 5.0, 50.0)
puts "rules: done"
