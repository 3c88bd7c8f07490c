#!/usr/bin/env tclsh
# Residue bench

set here [file dirname [file normalize [info script]]]
source [file join $here stage_lib.tcl]
source [file join $here stage_run.tcl]

stage::require_env residue {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VDDD}
set root [file dirname $here]
set folder $env(SIGNOFF_DIR)
set corner_vdd $env(SIGNOFF_VDD)
set corner_vddd $env(SIGNOFF_VDDD)
set shift 0.5
set step 0.01
set nine {0.50 -0.50 0.0 0.30 -0.30 0.20 -0.20 0.05 -0.05}
set settle 0.5e-3
set warm 2

# Worst figures of a list of conversions
proc worst_of {results key} {
    set values {}
    foreach result $results {
        lappend values [dict get $result $key]
    }
    return [stage::worst $values]
}

# Count decisions that differ from the ideal thresholds
proc wrong_decisions {results} {
    set wrong 0
    foreach result $results {
        if {[dict get $result decision] != [dict get $result expected]} {
            incr wrong
        }
    }
    return $wrong
}

if {[catch {
    set codes [stage::search_trim $folder $root $warm $settle $shift $step]
    set base [dict create root $root temp 27 vdd 1.2 vddd 1.2 codes $codes later $codes switch -1 \
        inputs [concat 0.0 [lrepeat [expr {$warm + 1}] 0.30 -0.30]]]

    # Check the chosen codes once at 27 C and 1.2 V on a nominal run away
    # from that point, beside the nine inputs trimmed at the corner and then
    # at mid code, after warm pairs of their first two unmeasured. A mismatch
    # sample skips the check and the untrimmed half, which only the nominal
    # run is judged on.
    set at_trim_point [expr {abs($env(SIGNOFF_TEMP) - 27) < 0.01 && abs($corner_vdd - 1.2) < 1e-6 && abs($corner_vddd - 1.2) < 1e-6}]
    set sampled [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]
    set checked [expr {!$at_trim_point && !$sampled}]
    set lead [lrepeat $warm {*}[lrange $nine 0 1]]
    set inputs [expr {$sampled ? [concat 0.0 $lead $nine] : [concat 0.0 $lead $nine $nine]}]
    set first [expr {2 * $warm}]
    set corner [dict create root $root temp "" vdd "" vddd "" codes $codes later {16 16} switch [expr {$sampled ? -1 : $first + 10}] inputs $inputs]
    stage::write_deck $folder/corner.sp $corner
    set decks [list $folder/corner.sp]
    if {$checked} {
        stage::write_deck $folder/trim_check.sp $base
        lappend decks $folder/trim_check.sp
    }
    set records [stage::run_decks $decks]
    if {$checked} {
        set check [stage::conversion_errors [lindex $records 1] [dict get $base inputs] 1.2]
        stage::require_settled [lrange $check end-3 end] 2 $settle [expr {[llength $check] - 3}]
        set check [lrange $check end-1 end]
        stage::report check $check
    }
    set results [stage::conversion_errors [lindex $records 0] $inputs $corner_vddd]
    stage::report warm-up [lrange $results 0 [expr {$first - 1}]]
    stage::require_settled [lrange $results [expr {$first - 2}] [expr {$first + 1}]] 2 $settle [expr {$first - 1}]
    set trimmed [lrange $results $first [expr {$first + 8}]]
    set untrimmed [lrange $results [expr {$first + 9}] [expr {$first + 17}]]
    stage::report trimmed $trimmed
    if {!$sampled} {
        stage::report untrimmed $untrimmed
    }
    if {$at_trim_point} {
        set check [lrange $trimmed 3 4]
    }
} message]} {
    puts stderr "residue: $message"
    exit 1
}

puts [format "error_mv = %.4f" [expr {1e3 * abs([worst_of $trimmed error])}]]
if {!$sampled} {
    puts [format "error_untrimmed_mv = %.4f" [expr {1e3 * abs([worst_of $untrimmed error])}]]
}
puts [format "settling_mv = %.4f" [expr {1e3 * abs([worst_of $trimmed settling])}]]
if {[info exists check]} {
    puts [format "trim_check_mv = %.4f" [expr {1e3 * abs([worst_of $check error])}]]
}
puts [format "trim_code_p = %d" [lindex $codes 0]]
puts [format "trim_code_n = %d" [lindex $codes 1]]
puts [format "wrong_decisions = %d" [expr {[wrong_decisions $trimmed] + ($sampled ? 0 : [wrong_decisions $untrimmed])}]]
