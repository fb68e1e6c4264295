# block/central: the flat netlist for the flow and prstk-ivc (yosys -c)

foreach name {NETLIST_LIBERTY NETLIST_SOURCE NETLIST_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "netlist: $name is not set"
  }
}
set out $::env(NETLIST_OUT)
foreach path [concat $::env(NETLIST_LIBERTY) [list $::env(NETLIST_SOURCE)]] {
  if {![file readable $path]} {
    error "netlist: $path is not readable"
  }
}

# read the cells as black boxes with their pin directions
foreach liberty $::env(NETLIST_LIBERTY) {
  yosys read_liberty -lib $liberty
}
yosys read_verilog $::env(NETLIST_SOURCE)
yosys hierarchy -check -top central

# flatten inc8 and arb8 into the top
# OpenROAD's reader takes no assign, so the source joins no two nets, and the netlist is read
# back for one below
yosys flatten
yosys opt_clean -purge

# split the inner buses into single nets, since OpenROAD writes a bus whole, from bit 0, and a bit
# that no cell uses would stand undriven in the routed netlist
yosys splitnets
yosys check -assert
yosys write_verilog -noattr -noexpr -nohex -nodec $out.v
yosys write_json $out.json
set file [open $out.v]
set text [read $file]
close $file
if {[regexp -line {^\s*assign\s.*$} $text line]} {
  error "netlist: $out.v holds an assign, which OpenROAD's reader refuses: $line"
}
puts "netlist: wrote $out.v and $out.json"
