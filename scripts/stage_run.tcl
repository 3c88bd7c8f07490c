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

# Write one whole-stage deck
# settings: dict with temp, vdd, vddd (empty to keep the corner's), codes
# {p n}, later {p n}, switch (conversion index where later codes start, set
# in its tracking phase after the last window), inputs, and optionally tone
# (peak volts on vdda) with tone_from (the conversion that it starts in)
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
    set switch [dict get $settings switch]
    set switch_time [expr {$switch < 0 ? 1.0 : [sampling_instant [expr {$switch - 1}]] + 10 * $period}]
    lappend lines ".param tswitch=[format %.6e $switch_time]"
    foreach {key side} {codes b later a} {
        lassign [dict get $settings $key] code_p code_n
        foreach bit [code_bits $code_p] index {0 1 2 3 4} {
            lappend lines ".param tp$side$index=$bit"
        }
        foreach bit [code_bits $code_n] index {0 1 2 3 4} {
            lappend lines ".param tn$side$index=$bit"
        }
    }
    if {[dict exists $settings tone]} {
        set start [expr {$first_edge + [dict get $settings tone_from] * $frame}]
        lappend lines ".param tone=[dict get $settings tone] tone_start=[format %.6e $start]"
    }
    lappend lines "vvid vid 0 [input_pwl $inputs]"
    lappend lines ".tran 100p [format %.6e $stop] uic"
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
proc stage::run_decks {paths} {
    simulate $paths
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
