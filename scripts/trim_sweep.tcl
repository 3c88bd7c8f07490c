#!/usr/bin/env tclsh
# Trim sweep

set here [file dirname [file normalize [info script]]]
source [file join $here stage_lib.tcl]
source [file join $here stage_run.tcl]

stage::require_env trim_sweep {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
set root [file dirname $here]
set folder $env(SIGNOFF_DIR)
set shift 0.5
set settle 0.5e-3
set warm 2
set block 8
set jobs [expr {[info exists env(JOBS)] && $env(JOBS) ne "" ? $env(JOBS) : 8}]
set output [file join $root build sweeps trim.csv]

# Codes of one summed step, as the trim search splits them
proc split_code {total} {
    return [list [expr {($total + 1) / 2}] [expr {$total / 2}]]
}

if {[catch {
    # Write one deck a block of summed codes: warm pairs at the first code,
    # then two X and Z pairs a code, the first of them unmeasured
    set decks {}
    set plans {}
    for {set first 0} {$first <= 62} {incr first $block} {
        set totals {}
        for {set total $first} {$total < min($first + $block, 63)} {incr total} {
            lappend totals $total
        }
        set inputs [concat 0.0 [lrepeat $warm 0.30 -0.30]]
        set schedule [list 0 [split_code $first]]
        foreach total $totals {
            if {$total != $first} {
                lappend schedule [llength $inputs] [split_code $total]
            }
            lappend inputs 0.30 -0.30 0.30 -0.30
        }
        set path [format %s/trim_%02d.sp $folder $first]
        stage::write_deck $path [dict create root $root temp 27 vdd 1.2 vddd 1.2 schedule $schedule inputs $inputs]
        lappend decks $path
        lappend plans [list $totals $inputs]
    }

    # Run them and take the shift of each code from its second pair
    set records [stage::run_decks $decks $jobs]
    set totals {}
    set shifts {}
    foreach data $records plan $plans path $decks {
        lassign $plan block_totals inputs
        set results [stage::conversion_errors $data $inputs 1.2]
        set index [expr {2 * $warm}]
        stage::require_settled [lrange $results [expr {$index - 2}] [expr {$index + 1}]] 2 $settle [expr {$index - 1}]
        foreach total $block_totals {
            set pairs [lrange $results $index [expr {$index + 3}]]
            stage::require_settled $pairs 2 $settle [expr {$index + 1}]
            set x [lindex $pairs 2]
            set z [lindex $pairs 3]
            lappend totals $total
            lappend shifts [stage::measured_shift [dict get $x error] [dict get $z error] $shift]
            incr index 4
        }
    }
    set line [stage::trim_linearity $totals $shifts]
} message]} {
    puts stderr "trim_sweep: $message"
    exit 1
}

# Print and write the record
file mkdir [file dirname $output]
set handle [open $output w]
puts $handle "# shift against the summed trim code at 27 C and 1.2 V, written by scripts/trim_sweep.tcl"
puts $handle "total,code_p,code_n,shift_mv,deviation_mv"
set step [dict get $line step]
foreach total $totals value $shifts {
    lassign [split_code $total] code_p code_n
    puts [format "  code %2d (p %2d, n %2d)  shift %8.3f mV" $total $code_p $code_n [expr {1e3 * $value}]]
}
foreach total $totals value $shifts deviation [dict get $line deviations] {
    lassign [split_code $total] code_p code_n
    puts $handle [format "%d,%d,%d,%.4f,%.4f" $total $code_p $code_n [expr {1e3 * $value}] [expr {1e3 * $deviation}]]
}
close $handle
puts "wrote $output"
puts [format "step_mv = %.4f" [expr {1e3 * $step}]]
puts [format "step_percent = %.4f" [expr {100.0 * $step / $shift}]]
puts [format "shift_code0_mv = %.3f" [expr {1e3 * [lindex $shifts 0]}]]
puts [format "shift_code62_mv = %.3f" [expr {1e3 * [lindex $shifts end]}]]
puts [format "worst_deviation_mv = %.4f" [expr {1e3 * [dict get $line worst]}]]
puts [format "worst_deviation_lsb = %.3f" [expr {[dict get $line worst] / $step}]]
puts [format "worst_deviation_code = %d" [dict get $line worst_total]]
puts [format "smallest_step_mv = %.4f" [expr {1e3 * [dict get $line smallest]}]]
puts [format "largest_step_mv = %.4f" [expr {1e3 * [dict get $line largest]}]]
puts [format "monotonic = %d" [dict get $line monotonic]]
