# INPUT
layout_file = $input.to_s
raise "latchup.drc: no layout given (-rd input=FILE)" if layout_file.empty?
raise "latchup.drc: no report given (-rd report=FILE)" if $report.to_s.empty?
raise "latchup.drc: cannot read layout #{layout_file}" unless File.file?(layout_file) && File.readable?(layout_file)

if $top_cell.to_s.empty?
  source(layout_file)
else
  source(layout_file, $top_cell)
end
report("Tansum own rules: latch-up", $report)
flat
threads(1)

# LAYERS
activ = input(1, 0)
cont = input(6, 0)
nsd_block = input(7, 21)
psd = input(14, 0)
nwell = input(31, 0)
pwell_block = input(46, 21)

# SUBSTRATE AREAS
substrate_nplus = activ.not(psd).not(nsd_block).not(nwell).not(pwell_block)
ties = activ.and(psd).not(nwell).not(pwell_block).interacting(cont)

# LU.b
# The kit's deck grows the ties in octagon steps and flags only N+ shapes that miss the grown ties altogether.
# We grow them by an exact Minkowski sum with a polygon inscribed in the 20 um circle, so the zone is never
# larger than the rule allows, and flag every part of an N+ area that lies outside it.
reach = 20.0
corners = 128
radius = (reach / dbu).floor
circle = RBA::Polygon::new((0...corners).map do |index|
  angle = 2.0 * Math::PI * index / corners
  RBA::Point::new((radius * Math.cos(angle)).to_i, (radius * Math.sin(angle)).to_i)
end)
zone = DRCLayer::new(self, ties.data.minkowski_sum(circle).merged)
substrate_nplus.not(zone).output("LU.b", "Part of an N+ area in the substrate more than #{reach} um from a contacted substrate tie")
