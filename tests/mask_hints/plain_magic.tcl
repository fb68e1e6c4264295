# tests/mask_hints/plain_magic.tcl: loads $env(HINTS_MAG) as a user would, without tech/magic_load.tcl
load [file rootname $env(HINTS_MAG)]
set names {}
foreach pair [property] {
    if {[string match MASKHINTS_* [lindex $pair 0]]} { lappend names [lindex $pair 0] }
}
puts "plain_magic.tcl: cell [cellname list window], mask hints [lsort $names]"

# write the GDS when asked
if {[info exists env(HINTS_GDS)]} {
    gds nodatestamp yes
    gds write $env(HINTS_GDS)
    puts "plain_magic.tcl: wrote $env(HINTS_GDS)"
}
exit 0
