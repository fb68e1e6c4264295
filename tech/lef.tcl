# tech/lef.tcl: build/mag/CELL.mag -> build/lef/CELL.lef (the Magic step of the data flow).
# Run from the repository root:
#   PRSTK_CELL=CELL magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tech/lef.tcl </dev/null
# PRSTK_MAG_DIR (default build/mag) and PRSTK_LEF_DIR (default build/lef) may move the folders.
# CLASS CORE, SITE prstk_dbl (lef/prstk_site.lef) and SYMMETRY X Y are set here; SIZE comes
# from FIXED_BBOX; pins, DIRECTION and USE from the .mag's port labels. Each pin carries every
# layer of its net (li1, and met1 where the cell routes the net on met1); the rest is OBS.
# Whether the LEF is true of the layout is signoff's lef check, not this script's.
set step lef.tcl
source [file join [file dirname [info script]] magic_load.tcl]
if {[catch {
    set cell [env_or PRSTK_CELL ""]
    set lef [file join [env_or PRSTK_LEF_DIR build/lef] $cell.lef]
    load_cell $lef
    property LEFclass CORE
    property LEFsite prstk_dbl
    property LEFsymmetry "X Y"
    lef write $lef
    if {![file isfile $lef] || [file size $lef] == 0} { fail "$lef: not written" }
    puts "lef.tcl: wrote $lef"
} msg]} {
    fail $msg
}
exit 0
