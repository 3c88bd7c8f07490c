#!/usr/bin/env tclsh
# Residue transfer sweep

set here [file dirname [file normalize [info script]]]
source [file join $here stage_lib.tcl]
source [file join $here stage_run.tcl]

stage::require_env residue_sweep {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDDD}
set root [file dirname $here]
set folder $env(SIGNOFF_DIR)
set settle 0.5e-3
set warm 2
set runs 4
set jobs [expr {[info exists env(JOBS)] && $env(JOBS) ne "" ? $env(JOBS) : $runs}]
set output [file join $root build sweeps residue.csv]

# 41 inputs from -0.5 V to +0.5 V in 25 mV steps
set inputs {}
for {set k -20} {$k <= 20} {incr k} {
    lappend inputs [format %.3f [expr {0.025 * $k}]]
}

if {[catch {
    # Trim at 27 C and 1.2 V as a user would, then hold the codes
    set codes [stage::search_trim $folder $root $warm $settle 0.5 0.01]

    # Deal the inputs over the runs, each after warm pairs of its first two
    set decks {}
    set plans {}
    for {set run 0} {$run < $runs} {incr run} {
        set own {}
        for {set k $run} {$k < [llength $inputs]} {incr k $runs} {
            lappend own [lindex $inputs $k]
        }
        set deck_inputs [concat 0.0 [lrepeat $warm {*}[lrange $own 0 1]] $own]
        set path $folder/residue_sweep_$run.sp
        stage::write_deck $path [dict create root $root temp "" vdd "" vddd "" codes $codes later $codes switch -1 inputs $deck_inputs]
        lappend decks $path
        lappend plans $deck_inputs
    }

    # Run them and keep the settled conversions
    set results {}
    foreach data [stage::run_decks $decks $jobs] deck_inputs $plans {
        set record [stage::conversion_errors $data $deck_inputs $env(SIGNOFF_VDDD)]
        set first [expr {2 * $warm}]
        stage::require_settled [lrange $record [expr {$first - 2}] [expr {$first + 1}]] 2 $settle [expr {$first - 1}]
        lappend results {*}[lrange $record $first end]
    }
    set results [lsort -real -index 1 [lmap result $results {list $result [dict get $result input]}]]
    set results [lmap entry $results {lindex $entry 0}]
    if {[llength $results] != [llength $inputs]} {
        error "[llength $results] conversions for [llength $inputs] inputs"
    }
} message]} {
    puts stderr "residue_sweep: $message"
    exit 1
}

# Print and write the transfer
file mkdir [file dirname $output]
set handle [open $output w]
puts $handle "# residue against input at $env(SIGNOFF_CORNER), trim codes $codes, written by scripts/residue_sweep.tcl"
puts $handle "input_v,mode,residue_v,ideal_v,error_mv,settling_mv"
set worst {}
foreach mode {X Y Z} {
    set worst_$mode {}
}
foreach result $results {
    set mode [dict get {1 X 0 Y -1 Z} [dict get $result decision]]
    set residue [dict get $result residue]
    set error [dict get $result error]
    lappend worst_$mode $error
    puts [format "  vin %+6.3f V  %s  residue %+8.4f V  error %+7.3f mV" [dict get $result input] $mode $residue [expr {1e3 * $error}]]
    puts $handle [format "%.3f,%s,%.6f,%.6f,%.4f,%.4f" [dict get $result input] $mode $residue \
        [expr {$residue - $error}] [expr {1e3 * $error}] [expr {1e3 * [dict get $result settling]}]]
}
close $handle
puts "wrote $output"
foreach mode {X Y Z} {
    set values [set worst_$mode]
    if {[llength $values] == 0} {
        puts stderr "residue_sweep: no conversion in $mode mode"
        exit 1
    }
    puts [format "error_%s_mv = %.4f" [string tolower $mode] [expr {1e3 * [stage::worst $values]}]]
    puts [format "inputs_%s = %d" [string tolower $mode] [llength $values]]
}
