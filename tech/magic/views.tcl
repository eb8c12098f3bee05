# Magic views of one cell
# Run from the project's root as:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tech/magic/views.tcl
# with CELL, SITE and SYMMETRY in the environment. Reads build/gds/CELL.gds and build/views/cdl/CELL.cdl,
# writes build/views/mag/CELL.mag and build/views/lef/CELL.lef.

set cell $env(CELL)
set site $env(SITE)
set symmetry $env(SYMMETRY)

# Read the schematic's port order and directions
set handle [open build/views/cdl/$cell.cdl]
set ports {}
array set direction {}
foreach line [split [read $handle] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0} { continue }
    set first [string tolower [lindex $words 0]]
    if {$first == ".subckt" && [lindex $words 1] == $cell} {
        set ports [lrange $words 2 end]
    } elseif {$first == "*.pininfo"} {
        foreach item [lrange $words 1 end] {
            lassign [split $item :] name kind
            set direction($name) $kind
        }
    }
}
close $handle
if {[llength $ports] == 0} {
    puts stderr "views: build/views/cdl/$cell.cdl has no .subckt $cell"
    exit 1
}

# Load the finished layout
gds read build/gds/$cell.gds
load $cell
select top cell

# List the layout's ports
set found {}
set number [port first]
while {$number != -1} {
    lappend found [port $number name]
    set number [port $number next]
}

# Number the ports in the schematic's order
# Check each name first, because port NAME index raises no error for a missing port.
set index 1
foreach name $ports {
    if {[lsearch -exact $found $name] < 0} {
        puts stderr "views: the layout of $cell has no port $name"
        exit 1
    }
    port $name index $index
    if {![info exists direction($name)]} {
        puts stderr "views: build/views/cdl/$cell.cdl gives no direction for $name"
        exit 1
    }
    switch -- $name {
        VPWR - VPB { port $name use power; port $name class bidirectional }
        VGND - VNB { port $name use ground; port $name class bidirectional }
        default {
            switch -- $direction($name) {
                I { port $name class input }
                O { port $name class output }
                default { port $name class bidirectional }
            }
            if {$name == "CLK" || $name == "GATE"} {
                port $name use clock
            } else {
                port $name use signal
            }
        }
    }
    incr index
}

# Set the abstract's class, site and symmetry
property LEFclass CORE
property LEFsite $site
property LEFsymmetry $symmetry

# Drop properties that name the machine's files
foreach name {GDS_FILE GDS_START GDS_END} {
    property $name {}
}

# Write the views
file mkdir build/views/lef build/views/mag
lef write build/views/lef/$cell.lef
save build/views/mag/$cell.mag

# Zero every timestamp so that rebuilt views are equal
set path build/views/mag/$cell.mag
set handle [open $path]
set text [read $handle]
close $handle
regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text
set handle [open $path w]
puts -nonewline $handle $text
close $handle
puts "views: wrote build/views/mag/$cell.mag and build/views/lef/$cell.lef"
quit -noprompt
