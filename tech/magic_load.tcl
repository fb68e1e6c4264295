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
    if {[info exists ::scratch]} {
        file delete -force $::scratch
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
# subcells, a FIXED_BBOX, mask hints of whole rectangles as "string MASKHINTS_NAME x0 y0 x1 y1
# ...", and a last line "<< end >>". Returns the FIXED_BBOX, a dict of each hint's values, and
# the lines other than the hints.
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
    set hints [dict create]
    set kept {}
    set section ""
    set n 0
    foreach line $lines {
        incr n
        if {[regexp {^string (MASKHINTS_[A-Za-z0-9_]+)((?: -?[0-9]+)+)$} $line -> name values]} {
            if {$section ne "properties"} { fail "$path:$n: $name outside the properties" }
            if {[llength $values] % 4} { fail "$path:$n: $name holds [llength $values] values, not whole rectangles" }
            if {[dict exists $hints $name]} { fail "$path:$n: $name given a second time" }
            dict set hints $name [string trim $values]
            continue
        } elseif {[regexp {MASKHINTS_} $line]} {
            fail "$path:$n: a mask hint not written as \"string MASKHINTS_NAME x0 y0 x1 y1 ...\""
        }
        lappend kept $line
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
    return [list $bbox $hints $kept]
}

# sort the rectangles of a hint
proc rectangles {values} {
    set boxes {}
    foreach {x0 y0 x1 y1} $values { lappend boxes [list $x0 $y0 $x1 $y1] }
    return [lsort $boxes]
}

# Sets each mask hint with `property`, one value an argument, and reads it back. Magic 8.3.629
# takes the values in lambda unless the units are internal, keeps a hint given as one quoted
# string without its type (`property` then reads it back empty), and gives the rectangles back
# in reverse order.
proc set_mask_hints {path hints} {
    set saved [units]
    units internal
    dict for {name values} $hints {
        property $name {*}$values
        set kept [property $name]
        if {[rectangles $kept] ne [rectangles $values]} {
            fail "$path: Magic did not take $name as a mask hint; it holds \"$kept\", the file \"$values\""
        }
    }
    units {*}$saved
}

# Loads the cell named by PRSTK_CELL from PRSTK_MAG_DIR (default build/mag); `output` is the
# file that the step writes, deleted first so that a failed run leaves none.
proc load_cell {output} {
    set cell [env_or PRSTK_CELL ""]
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} { fail "PRSTK_CELL must name a cell, got \"$cell\"" }
    file delete $output
    set ::output $output
    set mag [file join [env_or PRSTK_MAG_DIR build/mag] $cell.mag]
    lassign [check_mag_text $mag] bbox hints kept

    # Magic warns once for every rectangle of a string MASKHINTS_ line that it reads, so it
    # loads a copy without them, named as the cell so that the cell keeps its name.
    set ::scratch [file join [env_or TMPDIR /tmp] prstk_load_[pid]]
    file delete -force $::scratch
    file mkdir $::scratch
    set copy [file join $::scratch $cell.mag]
    set f [open $copy w]
    puts $f [join $kept "\n"]
    close $f
    load $copy
    file delete -force $::scratch
    unset ::scratch

    # check what Magic read
    if {[cellname list window] ne $cell} { fail "$mag: Magic did not load cell $cell" }
    if {[property FIXED_BBOX] ne $bbox} { fail "$mag: Magic did not read the cell's FIXED_BBOX" }
    set_mask_hints $mag $hints
    file mkdir [file dirname $output]
    return $cell
}
