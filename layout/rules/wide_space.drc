# INPUT
layout_file = $input.to_s
raise "wide_space.drc: no layout given (-rd input=FILE)" if layout_file.empty?
raise "wide_space.drc: no report given (-rd report=FILE)" if $report.to_s.empty?
raise "wide_space.drc: cannot read layout #{layout_file}" unless File.file?(layout_file) && File.readable?(layout_file)

if $top_cell.to_s.empty?
  source(layout_file)
else
  source(layout_file, $top_cell)
end
report("Tansum own rules: space beside wide lines", $report)
flat
threads(1)

# LAYERS
metal1 = input(8, 0)
metal2 = input(10, 0)
metal3 = input(30, 0)
metal4 = input(50, 0)
metal5 = input(67, 0)
topmetal2 = input(134, 0)

# CHECK
# The separation is transparent because the opened copy's edges lie on the line's own edges, and with the
# default shielding they hide any gap between two wide lines (two 0.4 um Metal1 lines 0.2 um apart pass the
# kit's M1.e). A run above the limit starts one grid step past it.
def wide_space(metal, rule, width, run, space)
  wide = metal.sized(-(width / 2.0).um).sized((width / 2.0).um)
  pairs = metal.separation(wide, space.um, projection, transparent, projection_limits(run.um + 1.dbu, nil))
  pairs.polygons.merged.output(rule, "Space below #{space} um beside a line wider than #{width} um over a run above #{run} um")
end

# METAL1
wide_space(metal1, "M1.wide", 0.3, 1.0, 0.22)
wide_space(metal1, "M1.wide10", 10.0, 10.0, 0.6)

# METAL2 TO METAL5
{ "M2" => metal2, "M3" => metal3, "M4" => metal4, "M5" => metal5 }.each do |name, metal|
  wide_space(metal, "#{name}.wide", 0.39, 1.0, 0.24)
  wide_space(metal, "#{name}.wide10", 10.0, 10.0, 0.6)
end

# TOPMETAL2
wide_space(topmetal2, "TM2.wide", 5.0, 50.0, 5.0)
