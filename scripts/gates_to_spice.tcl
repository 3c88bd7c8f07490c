#!/usr/bin/env tclsh
# Gate netlist to SPICE

if {[llength $argv] != 2} {
    puts stderr "usage: gates_to_spice.tcl GATES.v OUT.spice"
    exit 2
}
lassign $argv verilog_file spice_file

set ports {clk rst_n cmp_hi cmp_lo phi1 phi1e phi2 phir strobe shx shz init d_x d_z
    nphi1 nphi1e nphi2 nphir nstrobe retime_enable}
set stdcell_spice $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Read the pin order of every kit cell
set pin_order [dict create]
set handle [open $stdcell_spice]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell $pins
    }
}
close $handle
puts "gates_to_spice: [dict size $pin_order] kit cells"

# Flatten escaped names and bit selects into SPICE node names
proc node_name {net} {
    set net [string trim $net]
    regsub {^\\} $net {} net
    return [string map {[ _ ] {} . _} $net]
}

set handle [open $verilog_file]
set text [read $handle]
close $handle
regsub -all {/\*.*?\*/} $text {} text

# Collect cell instances and assignments
set instances {}
foreach {match type name body} [regexp -all -inline {(sg13g2_\w+)\s+(\S+)\s*\(([^;]*)\)\s*;} $text] {
    set pins [dict create]
    foreach {pin_match pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)]*?)\s*\)} $body] {
        dict set pins $pin [node_name $net]
    }
    lappend instances [list $type [node_name $name] $pins]
}
set assigns {}
foreach {match left right} [regexp -all -inline {assign\s+(\S+)\s*=\s*([^;]+);} $text] {
    lappend assigns [list [node_name $left] [node_name $right]]
}
puts "gates_to_spice: [llength $instances] cells, [llength $assigns] assignments"

# Merge internal aliases; a port driving another port gets a buffer
set alias [dict create]
set buffers {}
foreach pair $assigns {
    lassign $pair left right
    if {[lsearch -exact $ports $left] >= 0 && [lsearch -exact $ports $right] >= 0} {
        lappend buffers [list $left $right]
    } elseif {[lsearch -exact $ports $left] >= 0} {
        dict set alias $right $left
    } else {
        dict set alias $left $right
    }
}
proc resolve {net} {
    global alias
    while {[dict exists $alias $net]} {set net [dict get $alias $net]}
    return $net
}

# Write the subcircuit
set out [open $spice_file w]
puts $out "* Conversion control, sg13g2 gates"
puts $out ""
puts $out ".subckt control [join $ports { }] vddd vss"
foreach instance $instances {
    lassign $instance type name pins
    if {![dict exists $pin_order $type]} {
        puts stderr "gates_to_spice: $type is not a kit cell"
        exit 1
    }
    set nodes {}
    foreach pin [dict get $pin_order $type] {
        switch -- $pin {
            VDD {lappend nodes vddd}
            VSS {lappend nodes vss}
            default {
                if {![dict exists $pins $pin]} {
                    puts stderr "gates_to_spice: pin $pin of $name is not connected"
                    exit 1
                }
                lappend nodes [resolve [dict get $pins $pin]]
            }
        }
    }
    puts $out "x$name [join $nodes { }] $type"
}
set index 0
foreach pair $buffers {
    lassign $pair left right
    puts $out "xport_buffer$index $left [resolve $right] vddd vss sg13g2_buf_1"
    incr index
}
puts $out ".ends"
close $out
puts "gates_to_spice: wrote $spice_file"
