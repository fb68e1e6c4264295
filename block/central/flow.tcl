# block/central: floorplan, power, placement and routing in OpenROAD

set start [clock milliseconds]
foreach name {FLOW_NETLIST FLOW_LEFS FLOW_RUN FLOW_THREADS PDK_ROOT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "flow: $name is not set"
  }
}
set run $::env(FLOW_RUN)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set odd_pair [expr {[info exists ::env(FLOW_ODD_PAIR)] ? $::env(FLOW_ODD_PAIR) : ""}]
set_thread_count $::env(FLOW_THREADS)

# read the kit, the site, the cells and the netlist; no Liberty, since the flow does not time
foreach lef [concat [list $kit/techlef/sky130_fd_sc_hd__nom.tlef $kit/lef/sky130_fd_sc_hd.lef \
                       $root/lef/prstk_site.lef] $::env(FLOW_LEFS)] {
  if {![file readable $lef]} {
    error "flow: $lef is not readable"
  }
  read_lef $lef
}
read_verilog $::env(FLOW_NETLIST)
link_design central
puts "flow: linked central, [llength [[ord::get_db_block] getInsts]] instances"

# floorplan: a square core at 35% of the cells' area, in whole row pairs and sites
# The core starts one row up and three sites in, on the met1 track grid, as the pin-access run's does.
set site 0.46
set row 2.72
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set cell_area 0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
}
set side [expr {sqrt($cell_area / 0.35)}]
set pairs [expr {int(ceil($side / (2 * $row)))}]
set core_height [expr {2 * $pairs * $row}]
set core_width [expr {ceil($cell_area / 0.35 / $core_height / $site) * $site}]
set core_x [expr {3 * $site}]
set core_y $row
puts "flow: cells [format %.2f $cell_area] um2, core [format %.2f $core_width] x [format %.2f $core_height] um, $pairs row pairs"
initialize_floorplan -site unithd -additional_sites prstk_dbl \
  -die_area [list 0 0 [expr {$core_width + 2 * $core_x}] [expr {$core_height + 2 * $core_y}]] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]
make_tracks
set block [ord::get_db_block]

# tap the rows
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

# power
# pdngen lays the followpin rails of prstk_dbl rows as if they were single rows and puts some on
# the wrong net, so the prstk_dbl rows are taken out around it and made again after; no cell
# stands on them yet, and placement sees the same rows
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set saved {}
foreach candidate [$block getRows] {
  set row_site [$candidate getSite]
  if {[$row_site getName] ne "prstk_dbl"} continue
  lappend saved [list [$candidate getName] $row_site [$candidate getOrigin] [$candidate getOrient] \
                   [$candidate getDirection] [$candidate getSiteCount] [$candidate getSpacing]]
  odb::dbRow_destroy $candidate
}
puts "flow: [llength $saved] prstk_dbl rows out for pdngen"
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -voltage_domains Core
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.6 -offset 6.8
add_pdn_connect -grid core -layers {met1 met4}
pdngen
foreach entry $saved {
  lassign $entry name row_site origin orient direction count spacing
  odb::dbRow_create $block $name $row_site [lindex $origin 0] [lindex $origin 1] $orient $direction $count $spacing
}
puts "flow: [llength $saved] prstk_dbl rows made again"

# pins on met2 and met3 around the core
place_pins -hor_layers met3 -ver_layers met2

# place
global_placement -density 0.6 -skip_io
detailed_placement
optimize_mirroring
check_placement -verbose
puts "flow: placement checked"

# move one prstk cell to the first free place on an odd row pair, for the trial of design review L5
# check_placement must refuse it, and the run stops there
if {$odd_pair ne ""} {
  set instance [$block findInst $odd_pair]
  if {$instance eq "NULL"} {
    error "flow: no instance $odd_pair"
  }
  set master [$instance getMaster]
  lassign [$instance getLocation] x y
  set free_x ""
  set step [expr {round($site * $dbu)}]
  set left [expr {round($core_x * $dbu)}]
  for {set pair 0} {$pair < $pairs - 1 && $free_x eq ""} {incr pair} {
    set odd_y [expr {round(($core_y + (2 * $pair + 1) * $row) * $dbu)}]
    set top_y [expr {$odd_y + [$master getHeight]}]
    for {set try $left} {$try + [$master getWidth] <= $left + round($core_width * $dbu)} {incr try $step} {
      set clear 1
      foreach other [$block getInsts] {
        if {$other eq $instance} continue
        set box [$other getBBox]
        if {[$box xMin] < $try + [$master getWidth] && [$box xMax] > $try && [$box yMin] < $top_y && [$box yMax] > $odd_y} {
          set clear 0
          break
        }
      }
      if {$clear} {
        set free_x $try
        break
      }
    }
  }
  if {$free_x eq ""} {
    error "flow: no free place for $odd_pair on any odd row pair"
  }
  $instance setLocation $free_x $odd_y
  puts "flow: $odd_pair moved from ([expr {$x / double($dbu)}], [expr {$y / double($dbu)}]) to\
    ([expr {$free_x / double($dbu)}], [expr {$odd_y / double($dbu)}]) um, an odd row pair"
  if {[catch {check_placement -verbose} message]} {
    puts "flow: check_placement refused it: $message"
    exit 0
  }
  error "flow: check_placement passed $odd_pair on an odd row pair"
}

# fill the gaps, route
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement -verbose
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc $run/drc.rpt -verbose 1
set violations [drt::detailed_route_num_drvs]
puts "flow: violations $violations"

# list the nets without a wire
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL" || [llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "flow: net [$net getName] has no wire"
    incr unrouted
  }
}
puts "flow: unrouted nets $unrouted"

# write the block
write_db $run/6_final.odb
write_def $run/6_final.def
write_verilog $run/6_final.v
set core [[$block getCoreArea] dx]
puts "flow: core [format %.2f [expr {$core_width * $core_height}]] um2, die [format %.2f \
  [expr {($core_width + 2 * $core_x) * ($core_height + 2 * $core_y)}]] um2"
puts "flow: seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]"
if {$violations != 0 || $unrouted != 0} {
  error "flow: $violations violations and $unrouted unrouted nets"
}
puts "flow: end"
