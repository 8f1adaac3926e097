# Header insertion smoke test

# Read the settings
set start [clock milliseconds]
set root [file dirname [file dirname [file normalize [info script]]]]
set rows [expr {[info exists env(PDN_SMOKE_ROWS)] ? $env(PDN_SMOKE_ROWS) : 16}]
set run_name rows_$rows
set out_dir $root/build/pdn_smoke
file mkdir $out_dir
puts "pdn_smoke: OpenROAD [ord::openroad_version], $rows rows"

# Record failed checks
set failures {}
proc fail {text} {
  global failures
  lappend failures $text
  puts "pdn_smoke: FAIL $text"
}

# Stop at once when a check can't run
proc stop {text} {
  puts stderr "pdn_smoke: FAIL $text"
  exit 1
}

# Convert database units to microns
proc microns {dbu} { format %.3f [ord::dbu_to_microns $dbu] }

# Find the header
set folders [lsort [glob -nocomplain -types d -directory $root/cells uvhold_sc__header_*]]
if {[llength $folders] != 1} {
  stop "expected one cells/uvhold_sc__header_* folder, found [llength $folders]"
}
set header [file tail [lindex $folders 0]]
if {![regexp {^uvhold_sc__header_(\d+)$} $header -> fingers]} {
  stop "$header does not end in a finger count"
}
set header_lef $root/build/lef/$header.lef
if {![file exists $header_lef]} {
  stop "missing $header_lef, run make cells"
}
if {[file mtime $header_lef] < [file mtime $root/cells/$header/$header.tcl]} {
  stop "$header_lef is older than its layout script, run make cells"
}
puts "pdn_smoke: header $header, $fingers fingers"

# Read the technology and the cells
set tech_lef $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
if {![file exists $tech_lef]} {
  stop "missing $tech_lef"
}
read_lef $tech_lef
read_lef $root/lef/uvhold_site.lef
foreach cell {tap_1 inv_1 fill_1 fill_2 fill_4 fill_8} {
  read_lef $root/lef/uvhold_sc__$cell.lef
}
read_lef $header_lef

# Write and link the netlist
set netlist $out_dir/$run_name.v
set channel [open $netlist w]
puts $channel "module pdn_smoke (SLEEP, a, y, VPWR, VDDC, VGND);
  input SLEEP;
  input a;
  output y;
  inout VPWR;
  inout VDDC;
  inout VGND;
  wire n1, n2, n3;
  uvhold_sc__inv_1 inv0 (.A(a), .Y(n1));
  uvhold_sc__inv_1 inv1 (.A(n1), .Y(n2));
  uvhold_sc__inv_1 inv2 (.A(n2), .Y(n3));
  uvhold_sc__inv_1 inv3 (.A(n3), .Y(y));
endmodule"
close $channel
read_verilog $netlist
link_design pdn_smoke
set block [ord::get_db_block]
set tech [[ord::get_db] getTech]

# Mark the supply nets
foreach {name type} {VPWR POWER VDDC POWER VGND GROUND} {
  set net [$block findNet $name]
  $net setSpecial
  $net setSigType $type
  foreach bterm [$net getBTerms] { $bterm setSigType $type }
}

# Make the rows
initialize_floorplan -die_area "0 0 64.4 [expr {$rows * 4.08}]" \
  -core_area "0 0 64.4 [expr {$rows * 4.08}]" \
  -site uvhold_site -additional_sites uvhold_site_2x
make_tracks
set core [$block getCoreArea]

# Split the rows by site and sort them by height
set single_rows {}
set double_rows {}
foreach row [$block getRows] {
  set site [[$row getSite] getName]
  if {$site eq "uvhold_site"} {
    lappend single_rows $row
  } elseif {$site eq "uvhold_site_2x"} {
    lappend double_rows $row
  }
}
set by_y {apply {{a b} { expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]} }}}
set single_rows [lsort -command $by_y $single_rows]
set double_rows [lsort -command $by_y $double_rows]
foreach row [concat $single_rows $double_rows] {
  set box [$row getBBox]
  puts "pdn_smoke: row [$row getName] [[$row getSite] getName] [$row getOrient] y [microns [$box yMin]] to [microns [$box yMax]]"
}
if {[llength $single_rows] < 2} {
  stop "only [llength $single_rows] uvhold_site rows"
}
puts "pdn_smoke: [llength $single_rows] single rows, [llength $double_rows] double rows, row 0 is [[lindex $single_rows 0] getOrient]"
if {[[lindex $single_rows 0] getOrient] ne "R0"} {
  fail "row 0 is [[lindex $single_rows 0] getOrient], not R0"
}

# Find the VDDC track in an R0 cell
set master [[ord::get_db] findMaster uvhold_sc__inv_1]
set track {}
foreach mpin [[$master findMTerm VDDC] getMPins] {
  foreach box [$mpin getGeometry] {
    if {[[$box getTechLayer] getName] eq "met2" && [$box xMin] <= 0 && [$box xMax] >= [$master getWidth]} {
      set track [list [$box yMin] [$box yMax]]
    }
  }
}
if {$track eq ""} {
  stop "uvhold_sc__inv_1 has no full-width met2 VDDC track"
}
lassign $track track_low track_high
puts "pdn_smoke: VDDC track y [microns $track_low] to [microns $track_high] in an R0 row"

# Draw each row's VDDC line before pdngen
set vddc [$block findNet VDDC]
set met2 [$tech findLayer met2]
set lines [odb::dbSWire_create $vddc ROUTED]
set line_boxes {}
foreach row $single_rows {
  set box [$row getBBox]
  set low [expr {[$row getOrient] eq "R0" ? [$box yMin] + $track_low : [$box yMax] - $track_high}]
  set high [expr {$low + $track_high - $track_low}]
  odb::dbSBox_create $lines $met2 [$core xMin] $low [$core xMax] $high STRIPE
  lappend line_boxes [list $low $high]
}
puts "pdn_smoke: drew [llength $line_boxes] VDDC lines on met2"

# Connect the cells to the supplies
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VDDC -pin_pattern {^VDDC$} -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VDDC -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

# Define the domain, the grid and the header, then build the grid
proc build_grid {} {
  global header
  set_voltage_domain -name CORE -power VDDC -ground VGND -switched_power VPWR
  define_power_switch_cell -name $header -control SLEEP -acknowledge SLEEP_ACK \
    -power_switchable VPWR -power VDDC -ground VGND
  define_pdn_grid -name core -voltage_domains CORE -power_switch_cell $header \
    -power_control SLEEP -power_control_network DAISY
  add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
  add_pdn_stripe -grid core -layer met4 -width 1.6 -spacing 1.6 -pitch 32.2 -offset 16.1 \
    -nets {VDDC VGND VPWR} -starts_with POWER
  add_pdn_connect -grid core -layers {met1 met4}
  add_pdn_connect -grid core -layers {met2 met4}
  pdngen
}

# Run pdngen and keep its messages
puts "pdn_smoke: running pdngen"
set pdn_log ""
set grid_built 1
if {[catch {tee -variable pdn_log build_grid} message]} {
  fail "pdngen stopped: $message"
  append pdn_log "\n$message"
  set grid_built 0
}
set pdn_messages [regexp -all -inline -line {\[(?:INFO|WARNING|ERROR|CRITICAL) PDN-\d+\].*$} $pdn_log]
puts "pdn_smoke: [llength $pdn_messages] PDN messages"
foreach line $pdn_messages {
  puts "pdn_smoke:   $line"
  if {[regexp {PDN-0(213|223|240)\M} $line]} { fail "pdngen dropped straps or headers: $line" }
}

# Collect a net's special wires on one layer
proc net_wires {block name layer} {
  set boxes {}
  foreach swire [[$block findNet $name] getSWires] {
    foreach wire [$swire getWires] {
      if {[$wire isVia] || [[$wire getTechLayer] getName] ne $layer} continue
      lappend boxes [list [$wire xMin] [$wire yMin] [$wire xMax] [$wire yMax]]
    }
  }
  return [lsort -unique $boxes]
}

# Collect a net's vias as bottom layer, top layer and box
proc net_vias {block name} {
  set vias {}
  foreach swire [[$block findNet $name] getSWires] {
    foreach wire [$swire getWires] {
      if {![$wire isVia]} continue
      set via [$wire getBlockVia]
      if {$via eq "NULL"} { set via [$wire getTechVia] }
      lappend vias [list [[$via getBottomLayer] getName] [[$via getTopLayer] getName] \
        [list [$wire xMin] [$wire yMin] [$wire xMax] [$wire yMax]]]
    }
  }
  return $vias
}

# Test two boxes for an overlap of some area
proc overlaps {a b} {
  lassign $a ax0 ay0 ax1 ay1
  lassign $b bx0 by0 bx1 by1
  expr {min($ax1, $bx1) > max($ax0, $bx0) && min($ay1, $by1) > max($ay0, $by0)}
}

# Test whether box a lies inside box b
proc inside {a b} {
  lassign $a ax0 ay0 ax1 ay1
  lassign $b bx0 by0 bx1 by1
  expr {$ax0 >= $bx0 && $ax1 <= $bx1 && $ay0 >= $by0 && $ay1 <= $by1}
}

# Find the followpins
set followpins {}
foreach name {VPWR VGND} {
  foreach box [net_wires $block $name met1] {
    lassign $box x0 y0 x1 y1
    if {$x0 <= [$core xMin] && $x1 >= [$core xMax]} { lappend followpins [list $name $box] }
  }
}
puts "pdn_smoke: [llength $followpins] met1 followpins"

# Check that the VDDC lines survived pdngen
set kept 0
foreach box [net_wires $block VDDC met2] {
  lassign $box x0 y0 x1 y1
  if {$x0 <= [$core xMin] && $x1 >= [$core xMax] && [list $y0 $y1] in $line_boxes} { incr kept }
}
puts "pdn_smoke: $kept of [llength $line_boxes] VDDC lines left after pdngen"
if {$kept != [llength $line_boxes]} {
  fail "pdngen left $kept of [llength $line_boxes] VDDC lines"
}

# Report the met4 straps
set straps {}
foreach name {VDDC VGND VPWR} {
  foreach box [net_wires $block $name met4] {
    lappend straps [list $name $box]
    lassign $box x0 y0 x1 y1
    puts "pdn_smoke: met4 $name strap x [microns $x0] to [microns $x1], y [microns $y0] to [microns $y1]"
  }
}
set strap_nets [lsort -unique [lmap strap $straps { lindex $strap 0 }]]
puts "pdn_smoke: met4 straps carry [join $strap_nets {, }]"

# Place a master's pin rectangle in an instance
proc place_box {inst box} {
  lassign $box x0 y0 x1 y1
  set master [$inst getMaster]
  set width [$master getWidth]
  set height [$master getHeight]
  lassign [$inst getLocation] left bottom
  switch [$inst getOrient] {
    R0 { return [list [expr {$left + $x0}] [expr {$bottom + $y0}] [expr {$left + $x1}] [expr {$bottom + $y1}]] }
    MX { return [list [expr {$left + $x0}] [expr {$bottom + $height - $y1}] [expr {$left + $x1}] [expr {$bottom + $height - $y0}]] }
    MY { return [list [expr {$left + $width - $x1}] [expr {$bottom + $y0}] [expr {$left + $width - $x0}] [expr {$bottom + $y1}]] }
    R180 { return [list [expr {$left + $width - $x1}] [expr {$bottom + $height - $y1}] [expr {$left + $width - $x0}] [expr {$bottom + $height - $y0}]] }
  }
  error "unexpected orientation [$inst getOrient]"
}

# List a pin's placed shapes on one layer, each with a flag for full width
proc pin_shapes {inst pin layer} {
  set shapes {}
  set master [$inst getMaster]
  foreach mpin [[$master findMTerm $pin] getMPins] {
    foreach box [$mpin getGeometry] {
      if {[[$box getTechLayer] getName] ne $layer} continue
      set full [expr {[$box xMin] <= 0 && [$box xMax] >= [$master getWidth]}]
      lappend shapes [list [place_box $inst [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]] $full]
    }
  }
  return $shapes
}

# Follow vias up from a box to a VDDC met4 strap
proc via_stack {box layer vias straps} {
  if {$layer eq "met4"} {
    foreach strap $straps {
      lassign $strap name strap_box
      if {$name eq "VDDC" && [overlaps $box $strap_box]} { return 1 }
    }
    return 0
  }
  foreach via $vias {
    lassign $via bottom top via_box
    if {$bottom eq $layer && [overlaps $box $via_box] && [via_stack $via_box $top $vias $straps]} {
      return 1
    }
  }
  return 0
}

# Find the headers
set switches {}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] eq $header} { lappend switches $inst }
}
set switches [lsort -command {apply {{a b} {
  lassign [$a getLocation] ax ay
  lassign [$b getLocation] bx by
  expr {$ax != $bx ? $ax - $bx : $ay - $by}
}}} $switches]
puts "pdn_smoke: [llength $switches] headers"
set vddc_vias [net_vias $block VDDC]

# Check each header's row, rails and VDDC vias
foreach inst $switches {
  set name [$inst getName]
  set box [$inst getBBox]
  lassign [$inst getLocation] x y

  # Find the double row and the single row under it
  set home none
  foreach row $double_rows {
    set row_box [$row getBBox]
    if {[$row_box yMin] == $y && [$row_box xMin] <= $x && [$row_box xMax] >= [$box xMax]} { set home $row }
  }
  set index none
  for {set k 0} {$k < [llength $single_rows]} {incr k} {
    if {[[[lindex $single_rows $k] getBBox] yMin] == $y} { set index $k }
  }
  set where "row [expr {$home eq "none" ? "none" : [$home getName]}], single row $index"
  puts "pdn_smoke: $name at ([microns $x], [microns $y]) [$inst getOrient], $where"
  if {[$inst getOrient] ni {R0 MX}} { fail "$name is [$inst getOrient], not R0 or MX" }
  if {$home eq "none"} {
    fail "$name at x [microns $x] to [microns [$box xMax]] lies in no uvhold_site_2x row"
  } elseif {$index eq "none" || $index % 2 != 0} {
    fail "$name starts at single row $index, not an even row"
  }

  # Skip the grid checks when pdngen wrote no grid
  if {!$grid_built} continue

  # Check the VPWR and VGND shapes against the followpins
  foreach pin {VPWR VGND} {
    set rails 0
    foreach shape [pin_shapes $inst $pin met1] {
      lassign $shape placed full
      lassign $placed x0 y0 x1 y1
      set span "y [microns $y0] to [microns $y1]"
      set on {}
      set covered 0
      foreach followpin $followpins {
        lassign $followpin net followpin_box
        if {[overlaps $placed $followpin_box]} { lappend on $net }
        if {$net eq $pin && [inside $placed $followpin_box]} { set covered 1 }
      }
      foreach net [lsort -unique $on] {
        if {$net ne $pin} { fail "$name $pin met1 $span touches a $net followpin" }
      }
      if {!$full} continue
      incr rails
      if {$covered} {
        puts "pdn_smoke:   $pin rail $span lies on a $pin followpin"
      } elseif {$pin in $on} {
        fail "$name $pin rail x [microns $x0] to [microns $x1], $span runs off the $pin followpin"
      } else {
        fail "$name $pin rail $span is on no $pin followpin"
      }
    }
    if {$rails == 0} { fail "$name has no full-width $pin rail on met1" }
  }

  # Check that no VDDC met1 shape touches a followpin
  foreach shape [pin_shapes $inst VDDC met1] {
    foreach followpin $followpins {
      lassign $followpin net followpin_box
      if {[overlaps [lindex $shape 0] $followpin_box]} { fail "$name VDDC met1 touches a $net followpin" }
    }
  }

  # Count the VDDC shapes that a via stack joins to a VDDC strap
  set reached 0
  set shapes [pin_shapes $inst VDDC met2]
  foreach shape $shapes {
    if {[via_stack [lindex $shape 0] met2 $vddc_vias $straps]} { incr reached }
  }
  puts "pdn_smoke:   $reached of [llength $shapes] VDDC met2 shapes reached by a via stack from a VDDC strap"
  if {$reached == 0} { fail "$name has no VDDC via stack from met2 to a VDDC strap" }
}

# Check the header count
if {!$grid_built} {
  fail "no grid to check the headers against, because pdngen stopped"
}
set vddc_straps [llength [lsort -unique [lmap strap $straps {
  if {[lindex $strap 0] ne "VDDC"} continue
  lassign [lindex $strap 1] x0 y0 x1 y1
  list $x0 $x1
}]]]
set expected [expr {$vddc_straps * [llength $double_rows]}]
set count_text "[llength $switches] headers for $vddc_straps VDDC straps and [llength $double_rows] double rows"
if {[llength $switches] != $expected || $expected == 0} {
  fail $count_text
} else {
  puts "pdn_smoke: $count_text"
}

# Walk the SLEEP chain from the port
set reached {}
set queue [list [$block findNet SLEEP]]
while {[llength $queue] > 0} {
  set net [lindex $queue 0]
  set queue [lrange $queue 1 end]
  set loads {}
  foreach iterm [$net getITerms] {
    set inst [$iterm getInst]
    if {[[$inst getMaster] getName] ne $header || [[$iterm getMTerm] getName] ne "SLEEP"} continue
    set inst_name [$inst getName]
    if {$inst_name in $reached} {
      fail "$inst_name is reached twice on the SLEEP chain"
      continue
    }
    lappend loads $inst_name
    lappend reached $inst_name
    set ack [[$inst findITerm SLEEP_ACK] getNet]
    if {$ack ne "NULL"} { lappend queue $ack }
  }
  if {[llength $loads] > 0} {
    puts "pdn_smoke: chain [$net getName] drives SLEEP of [join $loads {, }]"
  }
}
foreach inst $switches {
  if {[$inst getName] ni $reached} { fail "[$inst getName] is not on the SLEEP chain" }
}
puts "pdn_smoke: SLEEP chain reaches [llength $reached] of [llength $switches] headers"

# Save the result
write_def $out_dir/$run_name.def
puts "pdn_smoke: wrote $out_dir/$run_name.def"
puts "pdn_smoke: run time [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
if {[llength $failures] > 0} {
  puts "pdn_smoke: $run_name failed [llength $failures] checks"
  exit 1
}
puts "pdn_smoke: $run_name passed"
