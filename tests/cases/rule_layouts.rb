# Small layouts for the own rule deck
#
# Run as: klayout -b -r tests/cases/rule_layouts.rb -rd out=FOLDER

raise "no output folder given (-rd out=FOLDER)" unless $out
Dir.mkdir($out) unless File.directory?($out)

LAYERS = {
  activ: [1, 0], psd: [14, 0], nwell: [31, 0], m1: [8, 0], m2: [10, 0],
  m3: [30, 0], m4: [50, 0], m5: [67, 0], tm2: [134, 0]
}

# Write one layout from a list of [layer, x1, y1, x2, y2] boxes in um
def write_case(name, boxes)
  layout = RBA::Layout.new
  layout.dbu = 0.001
  top = layout.create_cell(name)
  boxes.each do |layer, x1, y1, x2, y2|
    index = layout.layer(*LAYERS.fetch(layer))
    top.shapes(index).insert(RBA::DBox.new(x1, y1, x2, y2))
  end
  path = File.join($out, "#{name}.gds")
  layout.write(path)
  puts "rule_layouts: wrote #{path} with #{boxes.size} boxes"
end

# N+ area with a tie 10 um away, and every metal clean
clean = [
  [:activ, 0, 0, 2, 2], [:activ, 10, 0, 11, 1], [:psd, 9.5, -0.5, 11.5, 1.5],
  [:nwell, 30, 30, 40, 40], [:activ, 32, 32, 34, 34],
  [:m1, 0, 10, 1, 15], [:m1, 1.25, 10, 1.5, 15],
  [:m1, 3, 10, 3.25, 15], [:m1, 3.45, 10, 3.7, 15],
  [:m1, 6, 10, 7, 15], [:m1, 7.2, 10, 7.5, 10.8],
  [:m2, 10, 10, 10.5, 15], [:m2, 10.75, 10, 11, 15],
  [:m3, 13, 10, 13.5, 15], [:m3, 13.75, 10, 14, 15],
  [:m4, 20, 0, 32, 12], [:m4, 32.7, 0, 33, 12],
  [:m5, 40, 0, 40.5, 5], [:m5, 40.75, 0, 41, 5],
  [:tm2, 60, 0, 66, 60], [:tm2, 71.5, 0, 73.5, 60]
]
write_case("clean", clean)

# N+ area 30 um from the only tie
write_case("lu_b_far", [[:activ, 0, 0, 2, 2], [:activ, 32, 0, 33, 1], [:psd, 31.5, -0.5, 33.5, 1.5]])

# N+ strip whose far end lies beyond 20 um of its tie
write_case("lu_b_part", [[:activ, 0, 0, 40, 1], [:activ, -3, 0, -2, 1], [:psd, -3.5, -0.5, -1.5, 1.5]])

# wide Metal1 with a neighbour 0.2 um away over 5 um
write_case("m1_e", [[:m1, 0, 0, 1, 5], [:m1, 1.2, 0, 1.5, 5]])

# wide Metal3 with a neighbour 0.22 um away over 5 um
write_case("m3_e", [[:m3, 0, 0, 0.5, 5], [:m3, 0.72, 0, 1, 5]])

# 12 um Metal4 with a neighbour 0.5 um away over 12 um
write_case("m4_f", [[:m4, 0, 0, 12, 12], [:m4, 12.5, 0, 13, 12]])

# 6 um TopMetal2 with a neighbour 4 um away over 60 um
write_case("tm2_br", [[:tm2, 0, 0, 6, 60], [:tm2, 10, 0, 12, 60]])

# a cell with nothing drawn
write_case("empty", [])
