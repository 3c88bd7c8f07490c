#!/usr/bin/env tclsh
# Alternating-input count from the ramp run

set here [file dirname [file normalize [info script]]]
source [file join $here stage_lib.tcl]
source [file join $here stage_run.tcl]

# Conversions that fail to convert: a residue that moved by more than
# repeat_bound from the same input two conversions earlier, or an output common
# mode beyond mode_bound from target (volts). The first two residues only serve
# as the earlier conversions of the next two.
proc failed_count {residues common_modes target repeat_bound mode_bound} {
    if {[llength $residues] < 3 || [llength $residues] != [llength $common_modes] + 2} {
        error "[llength $residues] residues and [llength $common_modes] common modes"
    }
    foreach value [concat $residues $common_modes] {
        if {![string is double -strict $value]} {
            error "conversion entry '$value' is no number"
        }
    }
    set count 0
    foreach earlier [lrange $residues 0 end-2] residue [lrange $residues 2 end] mode $common_modes {
        if {abs($residue - $earlier) > $repeat_bound || abs($mode - $target) > $mode_bound} {
            incr count
        }
    }
    return $count
}

if {[info exists alternate_test]} {
    return
}

stage::require_env alternate_post {SIGNOFF_DIR SIGNOFF_VDDD}

# Conversions 1 to 4 are warm-ups, as in the other whole-stage benches
if {[catch {
    set data [stage::read_wrdata [file join $env(SIGNOFF_DIR) alternate.dat]]
    set found [stage::residues $data $stage::period $env(SIGNOFF_VDDD)]
    set modes [stage::common_modes $data $stage::period $env(SIGNOFF_VDDD)]
    set times [stage::column $data time]
    set target [stage::value_at $times [stage::column $data v(vcm)] [lindex $times end]]
    set residues {}
    set errors {}
    set common {}
    for {set k 1} {$k <= 12} {incr k} {
        set entry [stage::conversion $found $k]
        lassign $entry fall residue d_x d_z
        set input [expr {$k % 2 ? 0.30 : -0.30}]
        set decision [stage::decision $d_x $d_z [expr {$env(SIGNOFF_VDDD) / 2.0}]]
        set error [expr {$residue - [stage::ideal_residue $input $decision]}]
        set mode [lindex $modes [lsearch -exact $found $entry]]
        puts [format "alternate: conversion %2d vin %+.2f V D %+d residue %+8.4f V error %+8.2f mV common mode %+7.1f mV from vcm" \
            $k $input $decision $residue [expr {1e3 * $error}] [expr {1e3 * ($mode - $target)}]]
        if {$k > 2} {
            lappend residues $residue
        }
        if {$k > 4} {
            lappend errors $error
            lappend common $mode
        }
    }
    set failed [failed_count $residues $common $target 4e-3 50e-3]
    puts [format "alternate: worst residue error %+.2f mV over conversions 5 to 12, trim codes at mid-scale" \
        [expr {1e3 * [stage::worst $errors]}]]
} message]} {
    puts stderr "alternate_post: $message"
    exit 1
}
puts "failed_conversions = $failed"
