# tech/magic_load.tcl: loads build/mag/$PRSTK_CELL.mag into Magic, for tech/mag2gds.tcl and
# tech/lef.tcl (the Magic step of the data flow, architecture section 4).
# Magic exits 0 after its own errors, and `load` of a missing or garbled .mag gives an empty
# cell; so a step that fails here ends Magic with exit 1 and a message on stderr, and removes
# its output, so that make does not take it as built.

proc fail {msg} {
    puts stderr "$::step: error: $msg"
    if {[info exists ::output] && [file isfile $::output]} {
        file delete $::output
    }
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# Reads the .mag's text: a Magic header for sky130A, magscale 1 2, known layers only, no
# subcells, a FIXED_BBOX, and a last line "<< end >>". Returns the FIXED_BBOX.
proc check_mag_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: no such readable file"
    }
    set f [open $path r]
    set lines [split [string trimright [read $f]] "\n"]
    close $f
    if {[lindex $lines 0] ne "magic"} { fail "$path: first line is not \"magic\"" }
    foreach need {"tech sky130A" "magscale 1 2"} {
        if {[lsearch -exact $lines $need] < 0} { fail "$path: no \"$need\" line" }
    }
    if {[lindex $lines end] ne "<< end >>"} { fail "$path: last line is not \"<< end >>\"" }
    set bbox ""
    set n 0
    foreach line $lines {
        incr n
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {[lsearch -exact {labels properties end} $section] < 0 && [tech layers $section] eq ""} {
                fail "$path:$n: unknown Magic layer \"$section\""
            }
        } elseif {[regexp {^use } $line]} {
            fail "$path:$n: a subcell; prstk cells are flat"
        } elseif {[regexp {^string FIXED_BBOX (.*)$} $line -> bbox]} {
        }
    }
    if {$bbox eq ""} { fail "$path: no FIXED_BBOX property" }
    return $bbox
}

# Loads the cell named by PRSTK_CELL from PRSTK_MAG_DIR (default build/mag); `output` is the
# file that the step writes, deleted first so that a failed run leaves none.
proc load_cell {output} {
    set cell [env_or PRSTK_CELL ""]
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} { fail "PRSTK_CELL must name a cell, got \"$cell\"" }
    file delete $output
    set ::output $output
    set mag [file join [env_or PRSTK_MAG_DIR build/mag] $cell.mag]
    set bbox [check_mag_text $mag]
    load $mag
    if {[cellname list window] ne $cell} { fail "$mag: Magic did not load cell $cell" }
    if {[property FIXED_BBOX] ne $bbox} { fail "$mag: Magic did not read the cell's FIXED_BBOX" }
    file mkdir [file dirname $output]
    return $cell
}
