#!/usr/bin/env tclsh
# Supply tone bench

set here [file dirname [file normalize [info script]]]
source [file join $here stage_lib.tcl]
source [file join $here stage_run.tcl]

stage::require_env supply {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDDD}
set root [file dirname $here]
set folder $env(SIGNOFF_DIR)
set input 0.30
set warm 4
set record 20

# The tone starts after the warm-up conversions and spans one period of
# 1 MHz over the 20 conversions of the record. The run without it shares
# the start-up transient, which the difference removes.
if {[catch {
    set inputs [lrepeat [expr {1 + $warm + $record}] $input]
    set run [dict create root $root temp "" vdd "" vddd "" codes {16 16} later {16 16} switch -1 inputs $inputs]
    stage::write_deck $folder/quiet.sp $run
    stage::write_deck $folder/tone.sp [dict merge $run [dict create tone 10e-3 tone_from [expr {1 + $warm}]]]
    lassign [stage::run_decks [list $folder/quiet.sp $folder/tone.sp]] quiet tone

    # Check the warm-up on the quiet run
    set quiet [stage::conversion_errors $quiet $inputs $env(SIGNOFF_VDDD)]
    stage::require_settled [lrange $quiet [expr {$warm - 2}] [expr {$warm + 1}]] 2 0.5e-3 [expr {$warm - 1}]
    set tone [stage::conversion_errors $tone $inputs $env(SIGNOFF_VDDD)]

    # Take the 1 MHz bin of the difference, referred to the input (gain 2)
    set with {}
    set without {}
    foreach a [lrange $tone $warm end] b [lrange $quiet $warm end] {
        lappend with [dict get $a residue]
        lappend without [dict get $b residue]
    }
    set output [stage::difference_amplitude $with $without 1]
    puts [format "supply: residue %+.4f V without the tone, %.4f mV of tone at the output" \
        [lindex $without 0] [expr {1e3 * $output}]]
} message]} {
    puts stderr "supply: $message"
    exit 1
}
puts [format "spur_mv = %.5f" [expr {1e3 * $output / 2.0}]]
