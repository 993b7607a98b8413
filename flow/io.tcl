# PINS
# Every pin has a fixed place, because the column's top-level wires are drawn to it. The outputs to the
# rows and the write driver leave at the top edge's right half, the core's and the test mux's controls
# at the right edge's lower part, and the column's own pins at the bottom edge. The left edge has none.

proc place_row {edge layer first step names} {
  lassign [ord::get_die_area] die_left die_bottom die_right die_top
  set position $first
  foreach name $names {
    switch $edge {
      top    { set location [list $position $die_top] }
      bottom { set location [list $position $die_bottom] }
      right  { set location [list $die_right $position] }
    }
    place_pin -pin_name $name -layer $layer -location $location -force_to_die_boundary
    set position [expr {$position + $step}]
  }
}

set wordlines {}
for {set row 15} {$row >= 0} {incr row -1} {
  lappend wordlines "wl\[$row\]"
}

place_row top Metal2 35.04 1.44 [concat {din wen pre_n inj} $wordlines {act0}]
place_row right Metal3 4.2 2.1 {rst rstb sleep sleepb testb sel[0] sel[1] sel[2] sel[3] selb[0] selb[1] selb[2]
  selb[3]}
place_row bottom Metal2 17.76 2.88 {clk rst_n eval test we waddr[0] waddr[1] waddr[2] waddr[3] wdata pd tdone}

# PORT BUFFERS
# PRE_N and WEN carry one signal. Synthesis gives the second port a buffer, which global placement
# would remove and leave the two pins on one net: the logic's SPICE subcircuit can't join two of its
# ports, and the column's LVS would see them shorted. The net behind every buffer between two ports
# is kept as it is.
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getName] ne "sg13g2_buf_1"} {
    continue
  }
  set port_nets {}
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {[$iterm getSigType] eq "SIGNAL" && $net ne "NULL" && [llength [$net getBTerms]] > 0} {
      lappend port_nets $net
    }
  }
  if {[llength $port_nets] == 2} {
    foreach net $port_nets {
      $net setDoNotTouch 1
    }
  }
}
