# tech/mag2gds.tcl: build/mag/CELL.mag -> build/gds/CELL.gds (the Magic step of the data flow).
# Run from the repository root:
#   PRSTK_CELL=CELL magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tech/mag2gds.tcl </dev/null
# PRSTK_MAG_DIR (default build/mag) and PRSTK_GDS_DIR (default build/gds) may move the folders.
# Magic draws the implants, hvtp, npc, areaid.standardc (81/4) and prBoundary (235/4) from the
# .mag's layers, its mask hints (set by magic_load.tcl) and FIXED_BBOX. The GDS is not
# committed; Magic 8.3 writes the time of writing into it, so two runs differ in those bytes.
set step mag2gds.tcl
source [file join [file dirname [info script]] magic_load.tcl]
if {[catch {
    set cell [env_or PRSTK_CELL ""]
    set gds [file join [env_or PRSTK_GDS_DIR build/gds] $cell.gds]
    load_cell $gds
    gds nodatestamp yes
    gds write $gds
    if {![file isfile $gds] || [file size $gds] == 0} { fail "$gds: not written" }
    puts "mag2gds.tcl: wrote $gds"
} msg]} {
    fail $msg
}
exit 0
