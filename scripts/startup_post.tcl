#!/usr/bin/env tclsh
# Start-up count from the ramp run

set here [file dirname [file normalize [info script]]]
source [file join $here stage_lib.tcl]
source [file join $here stage_run.tcl]

# Conversions until residue and common mode stay inside their bounds
proc settled_count {residues common_modes target} {
    set settled [lindex $residues end]
    set count [llength $residues]
    for {set k [expr {[llength $residues] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $residues $k] - $settled) > 4e-3 || abs([lindex $common_modes $k] - $target) > 25e-3} {
            break
        }
        set count $k
    }
    return [expr {$count + 1}]
}

if {[info exists startup_test]} {
    return
}

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDDD)]} {
    puts stderr "startup_post: run this through signoff"
    exit 2
}

if {[catch {
    set data [stage::read_wrdata [file join $env(SIGNOFF_DIR) startup.dat]]
    set found [stage::residues $data $stage::period $env(SIGNOFF_VDDD)]
    set modes [stage::common_modes $data $stage::period $env(SIGNOFF_VDDD)]
    set times [stage::column $data time]
    set target [stage::value_at $times [stage::column $data v(vcm)] [lindex $times end]]
    set residues {}
    set common {}
    # Conversion 0 is the init conversion, which has no sampling instant
    for {set k 1} {$k < 12} {incr k} {
        set entry [stage::conversion $found $k]
        lappend residues [lindex $entry 1]
        lappend common [lindex $modes [lsearch -exact $found $entry]]
        puts [format "startup: conversion %2d residue %+8.4f V common mode %.4f V (%+.1f mV from vcm)" \
            $k [lindex $residues end] [lindex $common end] [expr {1e3 * ([lindex $common end] - $target)}]]
    }
    set count [expr {[settled_count $residues $common $target] + 1}]
} message]} {
    puts stderr "startup_post: $message"
    exit 1
}
puts "conversions = $count"
