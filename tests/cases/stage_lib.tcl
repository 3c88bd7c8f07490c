# Stage measurement cases

check crossings_rise_and_fall {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    set rises [stage::crossings $times $values 0.5 rise]
    set falls [stage::crossings $times $values 0.5 fall]
    if {[llength $rises] != 2 || [llength $falls] != 2} {
        error "rises $rises falls $falls"
    }
    near [lindex $rises 0] 0.5 1e-12
    near [lindex $falls 0] 1.5 1e-12
}

check crossings_reject_edge {
    fails {stage::crossings {0 1} {0 1} 0.5 up} "edge is*"
}

check value_at_interpolates {
    near [stage::value_at {0 1e-9 2e-9} {0.0 1.0 3.0} 1.5e-9] 2.0 1e-12
    near [stage::value_at {0 1e-9 2e-9} {0.0 1.0 3.0} 0.25e-9] 0.25 1e-12
}

check value_at_outside_fails {
    fails {stage::value_at {0 1} {0 1} 2} "*outside*"
}

check worst_keeps_sign_either_order {
    near [stage::worst {1.0 -3.0 2.0}] -3.0 0
    near [stage::worst {-3.0 1.0}] -3.0 0
    near [stage::worst {1.0 -3.0}] -3.0 0
    near [stage::worst {2.5 -1.0}] 2.5 0
    near [stage::worst {-1.0 2.5}] 2.5 0
}

check worst_of_nothing_fails {
    fails {stage::worst {}} "no values*"
}

check decision_levels {
    near [stage::decision 1.2 0.0 0.6] 1 0
    near [stage::decision 0.0 1.2 0.6] -1 0
    near [stage::decision 0.0 0.0 0.6] 0 0
    fails {stage::decision 1.2 1.2 0.6} "*both*"
}

check ideal_residue_signs {
    near [stage::ideal_residue 0.30 1] 0.10 1e-12
    near [stage::ideal_residue -0.30 -1] -0.10 1e-12
    near [stage::ideal_residue 0.05 0] 0.10 1e-12
    near [stage::ideal_residue 0.50 1] 0.50 1e-12
}

check expected_decision_thresholds {
    near [stage::expected_decision 0.2] 1 0
    near [stage::expected_decision -0.2] -1 0
    near [stage::expected_decision 0.05] 0 0
}

check trim_codes_low_shift {
    # 20 mV short at mid code: 1.68 + 0.01 * 40 brings 0.48 V to 0.4992 V
    if {[stage::trim_codes 0.020 -0.020 0.5 0.01] ne {20 20}} {
        error "got [stage::trim_codes 0.020 -0.020 0.5 0.01]"
    }
}

check trim_codes_high_shift {
    # 20 mV long at mid code: total 24 gives 0.4992 V
    if {[stage::trim_codes -0.020 0.020 0.5 0.01] ne {12 12}} {
        error "got [stage::trim_codes -0.020 0.020 0.5 0.01]"
    }
}

check trim_codes_odd_total {
    # 13 mV short: total 37 gives 0.4992 V, split 19 and 18
    if {[stage::trim_codes 0.013 -0.013 0.5 0.01] ne {19 18}} {
        error "got [stage::trim_codes 0.013 -0.013 0.5 0.01]"
    }
}

check trim_codes_nominal {
    if {[stage::trim_codes 0.001 0.001 0.5 0.01] ne {16 16}} {
        error "got [stage::trim_codes 0.001 0.001 0.5 0.01]"
    }
}

check code_bits_order {
    if {[stage::code_bits 16] ne {0 0 0 0 1}} {
        error "16 gives [stage::code_bits 16]"
    }
    if {[stage::code_bits 5] ne {1 0 1 0 0}} {
        error "5 gives [stage::code_bits 5]"
    }
    fails {stage::code_bits 32} "*not 0 to 31*"
    fails {stage::code_bits x} "*not 0 to 31*"
}

check bin_amplitude_known_tone {
    set samples {}
    for {set n 0} {$n < 20} {incr n} {
        lappend samples [expr {0.3 + 1e-3 * sin(2 * acos(-1) * $n / 20.0 + 0.4)}]
    }
    near [stage::bin_amplitude $samples 1] 1e-3 1e-9
    near [stage::bin_amplitude $samples 2] 0.0 1e-9
}

check bin_amplitude_too_short_fails {
    fails {stage::bin_amplitude {1 2} 1} "too few*"
}

check read_wrdata_good {
    waveform $scratch/good.dat " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n"
    set data [stage::read_wrdata $scratch/good.dat]
    if {[stage::column $data v(b)] ne {2 4 6}} {
        error "column v(b) is [stage::column $data v(b)]"
    }
}

check read_wrdata_missing_fails {
    fails {stage::read_wrdata $scratch/none.dat} "no waveform file*"
}

check read_wrdata_garbled_fails {
    waveform $scratch/bad.dat " time v(a)\n 0 1\n 1e-9 nan?\n 2e-9 3\n"
    fails {stage::read_wrdata $scratch/bad.dat} "*no number*"
    waveform $scratch/short.dat " time v(a)\n 0 1\n 1e-9\n 2e-9 3\n"
    fails {stage::read_wrdata $scratch/short.dat} "*values for*"
}

check column_missing_fails {
    fails {stage::column [dict create time {0 1}] v(x)} "no column*"
}

# Synthetic stage waveform: phi1e falls at 10 ns, residue 0.1 V after 8 periods
proc synthetic_stage {path residue decision} {
    set period 3.125e-9
    set text " time v(voutp) v(voutn) v(xdut.phi1e) v(d_x) v(d_z)\n"
    for {set n 0} {$n <= 800} {incr n} {
        set t [expr {$n * 50e-12}]
        set phi [expr {$t < 10e-9 ? 1.2 : ($t < 10.1e-9 ? 1.2 * (10.1e-9 - $t) / 0.1e-9 : 0.0)}]
        set out [expr {$t < 20e-9 ? 0.0 : $residue}]
        set d_x [expr {$decision > 0 ? 1.2 : 0.0}]
        set d_z [expr {$decision < 0 ? 1.2 : 0.0}]
        append text [format " %.6e %.6f %.6f %.3f %.1f %.1f\n" $t [expr {0.7 + $out / 2}] [expr {0.7 - $out / 2}] $phi $d_x $d_z]
    }
    waveform $path $text
}

check residues_known_answer {
    synthetic_stage $scratch/stage.dat 0.1 1
    set found [stage::residues [stage::read_wrdata $scratch/stage.dat] 3.125e-9 1.2]
    if {[llength $found] != 1} {
        error "found [llength $found] conversions"
    }
    lassign [lindex $found 0] fall residue d_x d_z settling
    near $fall 10.05e-9 1e-12
    near $residue 0.1 1e-6
    near $d_x 1.2 1e-9
    near $settling 0.0 1e-6
}

check residues_sign_of_output {
    synthetic_stage $scratch/negative.dat -0.2 -1
    set found [stage::residues [stage::read_wrdata $scratch/negative.dat] 3.125e-9 1.2]
    near [lindex $found 0 1] -0.2 1e-6
    near [stage::decision [lindex $found 0 2] [lindex $found 0 3] 0.6] -1 0
}

check sampling_instants_frame {
    near [expr {[stage::sampling_instant 1] - [stage::sampling_instant 0]}] 50e-9 1e-15
}

check input_pwl_changes_after_sampling {
    set text [stage::input_pwl {0.0 0.3}]
    set numbers [regexp -all -inline {[-+0-9.e]+} $text]
    near [lindex $numbers 2] [expr {[stage::sampling_instant 0] + 2 * 3.125e-9}] 1e-13
    near [lindex $numbers 5] 0.3 1e-12
}

check load_timing_garbled_fails {
    waveform $scratch/timing.sp ".param tper=3.125e-9\n.param trst=abc\n.param tfirst=2e-8\n"
    fails {stage::load_timing $scratch/timing.sp} "*no number for trst*"
    stage::load_timing [file join $root benches stage_timing.sp]
}

check load_timing_missing_fails {
    fails {stage::load_timing $scratch/none.sp} "*"
    stage::load_timing [file join $root benches stage_timing.sp]
}

check conversion_picks_nearest_instant {
    set instant [stage::sampling_instant 3]
    set found [list [list [expr {$instant - 50e-9}] 0.1] [list [expr {$instant + 20e-12}] 0.2] [list [expr {$instant + 50e-9}] 0.3]]
    near [lindex [stage::conversion $found 3] 1] 0.2 0
    fails {stage::conversion $found 7} "no sampling instant*"
}

set startup_test 1
source [file join $root scripts startup_post.tcl]
unset startup_test

check startup_count_known_answer {
    set residues {0.9 0.3 0.103 0.1015 0.1 0.1 0.1}
    set modes {0.2 0.5 0.69 0.70 0.70 0.70 0.70}
    # conversion 2 is the first inside both bounds, so three conversions
    near [settled_count $residues $modes 0.70] 3 0
}

check startup_count_common_mode_late {
    set residues {0.1 0.1 0.1 0.1}
    set modes {0.6 0.65 0.74 0.70}
    near [settled_count $residues $modes 0.70] 4 0
    near [settled_count {0.1 0.1 0.2 0.1} {0.7 0.7 0.7 0.7} 0.70] 4 0
}

# Conversion results as conversion_errors returns them
proc results_of {inputs residues} {
    set results {}
    foreach input $inputs residue $residues {
        lappend results [dict create input $input decision 0 expected 0 residue $residue error 0.0 settling 0.0]
    }
    return $results
}

check settled_record_passes {
    stage::require_settled [results_of {0.3 -0.3 0.3 -0.3 0.0} {0.1003 -0.1 0.1 -0.1004 0.0}] 2 0.5e-3
}

check unsettled_record_fails {
    # the X conversion still moves by 0.8 mV, the Z one is settled
    fails {stage::require_settled [results_of {0.3 -0.3 0.3 -0.3} {0.1008 -0.1 0.1 -0.1}] 2 0.5e-3} "not settled*"
    fails {stage::require_settled [results_of {0.3 -0.3 0.3 -0.3} {0.1 -0.1 0.1 -0.1008}] 2 0.5e-3} "not settled*"
}

check settled_needs_repeated_inputs {
    fails {stage::require_settled [results_of {0.3 -0.3 -0.3 0.3} {0.1 -0.1 -0.1 0.1}] 2 0.5e-3} "*different inputs*"
    fails {stage::require_settled [results_of {0.3 -0.3 0.3} {0.1 -0.1 0.1}] 2 0.5e-3} "*too few*"
}

check tone_on_drifting_record {
    # both records drift by 30 mV over the record, one carries 1 mV at bin 1
    set with {}
    set without {}
    for {set n 0} {$n < 20} {incr n} {
        set drift [expr {0.1 + 0.03 * exp(-$n / 4.0)}]
        lappend without $drift
        lappend with [expr {$drift + 1e-3 * sin(2 * acos(-1) * $n / 20.0 + 1.1)}]
    }
    near [stage::difference_amplitude $with $without 1] 1e-3 1e-9
    near [stage::difference_amplitude $without $with 1] 1e-3 1e-9
    # the drift alone would read as a tone
    if {[stage::bin_amplitude $with 1] < 2e-3} {
        error "drift hides in the plain bin"
    }
}

check tone_records_of_unequal_length_fail {
    fails {stage::difference_amplitude {1 2 3 4} {1 2 3} 1} "records of*"
}

check log_error_line_fails {
    fails {stage::check_log "Circuit: x\n\nError: no such vector zz\n" run log} "run: Error: no such vector zz*"
    fails {stage::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-9" run log} "*Timestep too small*"
    stage::check_log "Circuit: x\nNo errors found\nreference value :  1.0\n" run log
}

check unsettled_names_record_conversions {
    # a slice that starts at conversion 5 of the record
    fails {stage::require_settled [results_of {0.3 -0.3 0.3 -0.3} {0.1008 -0.1 0.1 -0.1}] 2 0.5e-3 5} "*from conversion 5 to 7"
}

check trim_schedule_from_codes {
    set schedule [stage::trim_schedule [dict create codes {14 13} later {16 16} switch 7]]
    if {$schedule ne {0 {14 13} 7 {16 16}}} {
        error "schedule $schedule"
    }
    set schedule [stage::trim_schedule [dict create codes {3 2} later {16 16} switch -1]]
    if {$schedule ne {0 {3 2}}} {
        error "schedule $schedule"
    }
}

check trim_schedule_rejects_disorder {
    fails {stage::trim_schedule [dict create schedule {0 {1 1} 5 {2 2} 3 {3 3}}]} "*rise*"
    fails {stage::trim_schedule [dict create schedule {2 {1 1}}]} "*start at conversion 0*"
    fails {stage::trim_schedule [dict create schedule {0 {1}}]} "*two codes*"
}

check trim_sources_bits_and_times {
    # code 1 then 16 on the PMOS DAC: bit 0 falls and bit 4 rises at conversion 2
    set lines [stage::trim_sources {0 {1 30} 2 {16 30}}]
    if {[llength $lines] != 10} {
        error "[llength $lines] sources"
    }
    set bit0 [lindex $lines 0]
    set bit4 [lindex $lines 4]
    set time [format %.6e [expr {[stage::sampling_instant 1] + 10 * $stage::period}]]
    if {$bit0 ne "vtp0 tp0 0 pwl(0 {vddd} $time {vddd} [format %.6e [expr {$time + 100e-12}]] 0)"} {
        error "bit 0: $bit0"
    }
    if {![string match "vtp4 tp4 0 pwl(0 0 * 0 * {vddd})" $bit4]} {
        error "bit 4: $bit4"
    }
    # NMOS code 30 = 11110: bit 0 low, bit 1 high, unchanged
    if {![string match "vtn0 tn0 0 pwl(0 0 * 0 * 0)" [lindex $lines 5]]} {
        error "n bit 0: [lindex $lines 5]"
    }
    if {![string match "vtn1 tn1 0 pwl(0 {vddd} * {vddd} * {vddd})" [lindex $lines 6]]} {
        error "n bit 1: [lindex $lines 6]"
    }
}

check measured_shift_from_errors {
    # X residue 0.6 - 0.49 + 0.002 and Z residue -0.6 + 0.49 + 0.002
    near [stage::measured_shift [expr {0.112 - 0.1}] [expr {-0.108 + 0.1}] 0.5] 0.49 1e-12
    near [stage::measured_shift [expr {0.08 - 0.1}] [expr {-0.08 + 0.1}] 0.5] 0.52 1e-12
}

check trim_linearity_straight_line {
    set totals {0 1 2 3 4 5}
    set shifts [lmap total $totals {expr {0.42 + 0.005 * $total}}]
    set result [stage::trim_linearity $totals $shifts]
    near [dict get $result step] 0.005 1e-12
    near [dict get $result worst] 0.0 1e-12
    near [llength [dict get $result deviations]] 6 0
    near [dict get $result monotonic] 1 0
}

check trim_linearity_finds_worst_either_order {
    # one code 1 mV high, another 2 mV low, in both orders
    set totals {0 1 2 3 4 5 6}
    foreach {high low want_total} {2 5 5 5 2 2} {
        set shifts {}
        foreach total $totals {
            set shift [expr {0.42 + 0.005 * $total}]
            if {$total == $high} { set shift [expr {$shift + 0.001}] }
            if {$total == $low} { set shift [expr {$shift - 0.002}] }
            lappend shifts $shift
        }
        set result [stage::trim_linearity $totals $shifts]
        near [dict get $result worst_total] $want_total 0
        if {[dict get $result worst] >= -0.0015} {
            error "worst [dict get $result worst] should be near -2 mV"
        }
    }
}

check trim_linearity_flags_a_backward_step {
    set shifts {0.420 0.425 0.431 0.429 0.440 0.445}
    set result [stage::trim_linearity {0 1 2 3 4 5} $shifts]
    near [dict get $result monotonic] 0 0
    near [dict get $result smallest] -0.002 1e-12
    # falling shift is monotonic too, with a negative step
    set result [stage::trim_linearity {0 1 2} {0.5 0.49 0.47}]
    near [dict get $result monotonic] 1 0
    near [dict get $result step] -0.015 1e-12
}

check trim_linearity_rejects_bad_records {
    fails {stage::trim_linearity {0 1} {0.4 0.41}} "*2 codes*"
    fails {stage::trim_linearity {0 1 2} {0.4 0.41}} "*3 codes and 2 shifts*"
    fails {stage::trim_linearity {0 1 2} {0.4 nan? 0.42}} "*not a code and a number*"
    fails {stage::trim_linearity {0 2 1} {0.4 0.41 0.42}} "*do not rise*"
}
