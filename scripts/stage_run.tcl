# Whole-stage transient runs

namespace eval stage {
    variable period
    variable frame
    variable reset_release
    variable first_edge
}

# Stop a bench run outside signoff, which sets these variables
proc stage::require_env {bench names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            puts stderr "$bench: $name is not set; run this through signoff"
            exit 2
        }
    }
}

# Read the frame timing that the decks share
proc stage::load_timing {path} {
    variable period
    variable frame
    variable reset_release
    variable first_edge
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach {name variable} {tper period trst reset_release tfirst first_edge} {
        if {![regexp "(?m)^\\.param $name=(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "$path has no number for $name"
        }
        set $variable $value
    }
    set frame [expr {16 * $period}]
}

stage::load_timing [file join [file dirname [file dirname [file normalize [info script]]]] benches stage_timing.sp]

# Sampling instant (E7) of conversion k
proc stage::sampling_instant {k} {
    variable period
    variable frame
    variable first_edge
    return [expr {$first_edge + 7 * $period + $k * $frame}]
}

# PWL text for a list of differential inputs, one a conversion
proc stage::input_pwl {inputs} {
    variable period
    set points [list 0 [lindex $inputs 0]]
    set level [lindex $inputs 0]
    set k 0
    foreach value [lrange $inputs 1 end] {
        set change [expr {[sampling_instant $k] + 2 * $period}]
        lappend points [format %.6e $change] $level [format %.6e [expr {$change + 100e-12}]] $value
        set level $value
        incr k
    }
    return "pwl([join $points { }])"
}

# Trim schedule of a deck: {conversion {p n}} pairs, the first at 0
# A deck gives either schedule or codes {p n}, later {p n} and switch (the
# conversion where later codes start, or -1 for none).
proc stage::trim_schedule {settings} {
    if {[dict exists $settings schedule]} {
        set schedule [dict get $settings schedule]
    } else {
        set schedule [list 0 [dict get $settings codes]]
        if {[dict get $settings switch] >= 0} {
            lappend schedule [dict get $settings switch] [dict get $settings later]
        }
    }
    set previous -1
    foreach {conversion codes} $schedule {
        if {![string is integer -strict $conversion] || $conversion <= $previous} {
            error "trim schedule conversions must rise from 0: $schedule"
        }
        if {$previous < 0 && $conversion != 0} {
            error "trim schedule must start at conversion 0: $schedule"
        }
        if {[llength $codes] != 2} {
            error "trim schedule entry $conversion needs two codes: $codes"
        }
        set previous $conversion
    }
    return $schedule
}

# PWL sources of the trim pins for a schedule
# A change is set in the tracking phase of its conversion, after the last
# window of the one before.
proc stage::trim_sources {schedule} {
    variable period
    set lines {}
    foreach pin {p n} side {0 1} {
        for {set bit 0} {$bit < 5} {incr bit} {
            set points {}
            set level ""
            foreach {conversion codes} $schedule {
                set value [expr {[lindex [code_bits [lindex $codes $side]] $bit] ? "{vddd}" : 0}]
                if {$conversion == 0} {
                    lappend points 0 $value
                } else {
                    set time [expr {[sampling_instant [expr {$conversion - 1}]] + 10 * $period}]
                    lappend points [format %.6e $time] $level [format %.6e [expr {$time + 100e-12}]] $value
                }
                set level $value
            }
            lappend lines "vt$pin$bit t$pin$bit 0 pwl([join $points { }])"
        }
    }
    return $lines
}

# Write one whole-stage deck
# settings: dict with temp, vdd, vddd (empty to keep the corner's), the trim
# (see trim_schedule), inputs, and optionally tone (peak volts on vdda) with
# tone_from (the conversion that it starts in)
proc stage::write_deck {path settings} {
    variable period
    variable frame
    variable first_edge
    set root [dict get $settings root]
    set inputs [dict get $settings inputs]
    set count [llength $inputs]
    set stop [expr {[sampling_instant [expr {$count - 1}]] + 9 * $period}]
    set lines [list "* [file rootname [file tail $path]]"]
    lappend lines ".include $::env(SIGNOFF_HEADER)"
    if {[dict get $settings temp] ne ""} {
        lappend lines ".temp [dict get $settings temp]"
    }
    foreach name {vdd vddd} {
        if {[dict get $settings $name] ne ""} {
            lappend lines ".param $name=[dict get $settings $name]"
        }
    }
    lappend lines ".include $::env(SIGNOFF_NETLIST)"
    lappend lines ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    foreach file {quoshift_stage quoshift_load switch_drivers} {
        lappend lines ".include $root/spice/$file.spice"
    }

    # Give the control wrapper the project's root, which signoff fills in
    # only for the decks that it reads itself
    set handle [open $root/spice/control_cosim.spice r]
    set control [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set copy [file rootname $path]_control.spice
    set handle [open $copy w]
    puts -nonewline $handle $control
    close $handle
    lappend lines ".include $copy"
    lappend lines ".include $root/benches/stage_harness.sp"
    lappend lines ".include $root/benches/stage_timing.sp"
    lappend lines {*}[trim_sources [trim_schedule $settings]]
    if {[dict exists $settings tone]} {
        set start [expr {$first_edge + [dict get $settings tone_from] * $frame}]
        lappend lines ".param tone=[dict get $settings tone] tone_start=[format %.6e $start]"
    }
    lappend lines "vvid vid 0 [input_pwl $inputs]"
    # Cap the step at 1 ns rather than at the 100 ps print step, which forced
    # ten points a nanosecond where nothing moves (0.03 mV on the residue)
    lappend lines ".tran 100p [format %.6e $stop] 0 1n uic"
    lappend lines ".control" "run" "set wr_singlescale" "set wr_vecnames" "option numdgt=8"
    lappend lines "wrdata [file rootname $path].dat v(voutp) v(voutn) v(xdut.phi1e) v(d_x) v(d_z)"
    lappend lines "quit" ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Fail on an error line of an ngspice log
proc stage::check_log {text what log} {
    foreach pattern {{(?in)^[ \t]*error\y.*$} {(?i)timestep too small.*} {(?i)simulation interrupted.*}
            {(?i)cannot open shared library.*} {(?i)failed to load.*} {(?in)^[ \t]*warning: model issue.*$}} {
        if {[regexp $pattern $text found]} {
            error "$what: [string trim $found] (see $log)"
        }
    }
}

# Run decks side by side in ngspice; fail on any error
proc stage::simulate {paths} {
    set start [clock milliseconds]
    set runs {}
    foreach path $paths {
        set log [file rootname $path].log
        puts "running [file tail $path]"
        lappend runs [open [list | ngspice -b $path 2>@1] r] $path $log
    }
    set failures {}
    foreach {channel path log} $runs {
        set handle [open $log w]
        puts -nonewline $handle [read $channel]
        close $handle
        if {[catch {close $channel} message]} {
            lappend failures "ngspice failed on $path: $message (see $log)"
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    foreach {channel path log} $runs {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        check_log $text "ngspice on [file tail $path]" $log
    }
    puts [format "done %s in %.1f s" [join [lmap path $paths {file tail $path}] ", "] [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Run decks side by side and return their waveforms in order
# jobs limits how many run at once (0: all).
proc stage::run_decks {paths {jobs 0}} {
    set size [expr {$jobs > 0 ? $jobs : max(1, [llength $paths])}]
    for {set first 0} {$first < [llength $paths]} {incr first $size} {
        simulate [lrange $paths $first [expr {$first + $size - 1}]]
    }
    return [lmap path $paths {read_wrdata [file rootname $path].dat}]
}

# Run one deck
proc stage::run_deck {path} {
    return [lindex [run_decks [list $path]] 0]
}

# The measured conversion whose sampling instant is that of conversion k
proc stage::conversion {found k} {
    variable period
    set instant [sampling_instant $k]
    foreach entry $found {
        if {abs([lindex $entry 0] - $instant) < $period / 2.0} {
            return $entry
        }
    }
    error "no sampling instant near [format %.3e $instant] s (conversion $k)"
}

# Errors of each conversion against 2 Vin - D 0.5 V
# Returns one dict a conversion: input, decision, expected, residue, error, settling.
proc stage::conversion_errors {data inputs logic_high} {
    variable period
    set found [residues $data $period $logic_high]
    set results {}
    for {set k 1} {$k < [llength $inputs]} {incr k} {
        lassign [conversion $found $k] fall residue d_x d_z settling
        set vid [lindex $inputs $k]
        set decision [decision $d_x $d_z [expr {$logic_high / 2.0}]]
        set error [expr {$residue - [ideal_residue $vid $decision]}]
        lappend results [dict create input $vid decision $decision expected [expected_decision $vid] \
            residue $residue error $error settling $settling]
    }
    return $results
}

# Fail unless the warm-up conversions have settled
# The first count results are warm-ups, and the next count repeat their
# inputs. Each pair must agree within tolerance (volts). first is the
# conversion number of the first result, for the message.
proc stage::require_settled {results count tolerance {first 1}} {
    if {[llength $results] < 2 * $count} {
        error "[llength $results] conversions, too few to check $count warm-ups"
    }
    for {set k 0} {$k < $count} {incr k} {
        set warm [lindex $results $k]
        set again [lindex $results [expr {$k + $count}]]
        if {[dict get $warm input] != [dict get $again input]} {
            error "conversions [expr {$k + $first}] and [expr {$k + $count + $first}] have different inputs"
        }
        set drift [expr {[dict get $again residue] - [dict get $warm residue]}]
        if {abs($drift) > $tolerance} {
            error [format "not settled: the residue of %+.3f V moved by %+.3f mV from conversion %d to %d" \
                [dict get $warm input] [expr {1e3 * $drift}] [expr {$k + $first}] [expr {$k + $count + $first}]]
        }
    }
}

# Amplitude of a tone in the per-conversion difference of two records
proc stage::difference_amplitude {with without bin} {
    if {[llength $with] != [llength $without]} {
        error "records of [llength $with] and [llength $without] conversions"
    }
    set difference {}
    foreach a $with b $without {
        lappend difference [expr {$a - $b}]
    }
    return [bin_amplitude $difference $bin]
}

# Print one conversion table
proc stage::report {label results} {
    foreach result $results {
        puts [format "  %-10s vin %+6.3f V  D %+d  residue %+8.4f V  error %+7.3f mV  settling %.3f mV" \
            $label [dict get $result input] [dict get $result decision] [dict get $result residue] \
            [expr {1e3 * [dict get $result error]}] [expr {1e3 * [dict get $result settling]}]]
    }
}

# Trim codes for 27 C and 1.2 V from the shift at mid code
# Runs warm pairs of unmeasured X and Z conversions at +-0.30 V first and
# fails unless they have settled within tolerance.
proc stage::search_trim {folder root warm tolerance shift step} {
    set inputs [concat 0.0 [lrepeat [expr {$warm + 1}] 0.30 -0.30]]
    set settings [dict create root $root temp 27 vdd 1.2 vddd 1.2 codes {16 16} later {16 16} switch -1 inputs $inputs]
    write_deck $folder/trim_search.sp $settings
    set search [conversion_errors [run_deck $folder/trim_search.sp] $inputs 1.2]
    report warm-up [lrange $search 0 end-2]
    require_settled [lrange $search end-3 end] 2 $tolerance [expr {[llength $search] - 3}]
    set search [lrange $search end-1 end]
    report search $search
    set codes [trim_codes [dict get [lindex $search 0] error] [dict get [lindex $search 1] error] $shift $step]
    puts "trim codes p [lindex $codes 0] n [lindex $codes 1]"
    return $codes
}
