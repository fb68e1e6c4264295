# block/central: the structural netlist against its behavioural reference (yosys -c)

foreach name {PROVE_LIBERTY PROVE_NETLIST PROVE_REFERENCE PROVE_NEEDED PROVE_RUN} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "prove: $name is not set"
  }
}
set run $::env(PROVE_RUN)
file mkdir $run
foreach path [concat $::env(PROVE_LIBERTY) [list $::env(PROVE_NETLIST) $::env(PROVE_REFERENCE)]] {
  if {![file readable $path]} {
    error "prove: $path is not readable"
  }
}

# read the cells' functions, the netlist and the reference
foreach liberty $::env(PROVE_LIBERTY) {
  yosys read_liberty -ignore_miss_func $liberty
}
yosys read_verilog $::env(PROVE_NETLIST)
yosys read_slang --top inc8_ref --top arb8_ref --top central_ref $::env(PROVE_REFERENCE)
yosys proc
yosys design -save base

# run one SAT proof of gold against gate; 1 where they are equal
proc equal {gold gate tag} {
  global run
  yosys miter -equiv -flatten -make_assert $gold $gate miter
  yosys tee -q -o $run/$tag.log sat -prove-asserts -show-ports miter
  set file [open $run/$tag.log]
  set text [read $file]
  close $file
  if {[string match "*SAT proof finished - no model found: SUCCESS!*" $text]} {
    return 1
  }
  if {[string match "*SAT proof finished - model found: FAIL!*" $text]} {
    return 0
  }
  error "prove: the SAT run of $gate against $gold printed no verdict ($run/$tag.log)"
}

# prove each netlist equal to its reference
set failed 0
foreach pair {{inc8 inc8_ref} {arb8 arb8_ref} {central central_ref}} {
  lassign $pair gate gold
  yosys design -load base
  if {[equal $gold $gate $gate]} {
    puts "prove: $gate equals $gold"
  } else {
    puts "prove: $gate differs from $gold; the counterexample is in $run/$gate.log"
    set failed 1
  }
}

# hold each cell of the types PROVE_NEEDED names needed: its outputs stuck at 0 or at 1 must
# change the function
yosys design -load base
set selection {}
foreach type $::env(PROVE_NEEDED) {
  lappend selection inc8/t:$type arb8/t:$type
}
yosys tee -q -o $run/cells.txt select -list {*}$selection
set file [open $run/cells.txt]
set cells [split [string trim [read $file]] "\n"]
close $file
if {[llength $cells] == 0 || [lindex $cells 0] eq ""} {
  error "prove: the netlist holds no cell of the types $::env(PROVE_NEEDED) in inc8 or arb8"
}
foreach cell $cells {
  lassign [split $cell /] module instance
  set needed 0
  foreach level {zero one} {
    yosys design -load base
    yosys delete $module/$instance
    yosys setundef -undriven -$level $module
    if {![equal ${module}_ref $module stuck_${module}_${instance}_$level]} {
      set needed 1
    }
  }
  if {$needed} {
    puts "prove: $module $instance is needed"
  } else {
    puts "prove: $module $instance changes nothing when its outputs are stuck"
    set failed 1
  }
}

if {$failed} {
  error "prove: failed"
}
puts "prove: passed"
