# Stage measurement procedures

namespace eval stage {}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc stage::read_wrdata {path} {
    if {![file exists $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "$path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    foreach name $names {
        set columns($name) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "$path line [expr {$row + 1}]: [llength $values] values for $width columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path line [expr {$row + 1}]: '$value' is no number"
            }
            lappend columns($name) $value
        }
        incr row
    }
    set result [dict create]
    foreach name $names {
        dict set result [string tolower $name] $columns($name)
    }
    return $result
}

# Look up one column by name
proc stage::column {data name} {
    set key [string tolower $name]
    if {![dict exists $data $key]} {
        error "no column $name (have [join [dict keys $data] {, }])"
    }
    return [dict get $data $key]
}

# Times at which a waveform crosses a level (edge rise or fall)
proc stage::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "edge is rise or fall, not $edge"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous < $level && $value >= $level}]
        set falling [expr {$previous > $level && $value <= $level}]
        if {($edge eq "rise" && $rising) || ($edge eq "fall" && $falling)} {
            set fraction [expr {($level - $previous) / double($value - $previous)}]
            lappend found [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# Linear interpolation of a waveform at one time
proc stage::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Decision D from the two logic outputs
proc stage::decision {d_x d_z threshold} {
    set x [expr {$d_x > $threshold}]
    set z [expr {$d_z > $threshold}]
    if {$x && $z} {
        error "d_x and d_z are both asserted"
    }
    return [expr {$x - $z}]
}

# Expected decision for a differential input (thresholds at +-125 mV)
proc stage::expected_decision {vid} {
    if {$vid > 0.125} {
        return 1
    } elseif {$vid < -0.125} {
        return -1
    }
    return 0
}

# Ideal residue 2 Vin - D 0.5 V
proc stage::ideal_residue {vid decision} {
    return [expr {2.0 * $vid - 0.5 * $decision}]
}

# Largest magnitude of a list, sign kept
proc stage::worst {values} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# Trim codes from the errors at +0.3 V (X) and -0.3 V (Z) taken at mid code.
# The two 5-bit DACs each add step of the nominal current per code on top of
# 0.84 of it, so the shift follows 1.68 + step * (code_p + code_n).
proc stage::trim_codes {error_x error_z shift_nominal step} {
    set missing [expr {($error_x - $error_z) / 2.0}]
    set shift_mid [expr {$shift_nominal - $missing}]
    if {$shift_mid <= 0} {
        error "shift at mid code is $shift_mid V"
    }
    set base [expr {2.0 - 32 * $step}]
    set wanted [expr {(2.0 * $shift_nominal / $shift_mid - $base) / $step}]
    set best {}
    foreach total [list [expr {int(floor($wanted))}] [expr {int(ceil($wanted))}]] {
        set total [expr {max(0, min(62, $total))}]
        set shift [expr {$shift_mid * ($base + $step * $total) / 2.0}]
        set residual [expr {$shift_nominal - $shift}]
        set offset [expr {($error_x + $error_z) / 2.0}]
        set worst [expr {max(abs($offset + $residual), abs($offset - $residual))}]
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $total $worst]
        }
    }
    set total [lindex $best 0]
    set code_p [expr {($total + 1) / 2}]
    set code_n [expr {$total / 2}]
    return [list $code_p $code_n]
}

# Bits of a 5-bit code, LSB first
proc stage::code_bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code $code is not 0 to 31"
    }
    set bits {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend bits [expr {($code >> $bit) & 1}]
    }
    return $bits
}

# Amplitude of one DFT bin over whole periods of samples
proc stage::bin_amplitude {samples bin} {
    set count [llength $samples]
    if {$count < 4} {
        error "too few samples for a DFT ($count)"
    }
    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach sample $samples {
        set angle [expr {2 * $pi * $bin * $index / $count}]
        set real [expr {$real + $sample * cos($angle)}]
        set imaginary [expr {$imaginary - $sample * sin($angle)}]
        incr index
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# Residue at each sampling instant of the next stage
# Returns one {time residue d_x d_z settling} list per conversion.
proc stage::residues {data period logic_high} {
    set times [column $data time]
    set falls [crossings $times [column $data v(xdut.phi1e)] [expr {$logic_high / 2.0}] fall]
    set voutp [column $data v(voutp)]
    set voutn [column $data v(voutn)]
    set d_x [column $data v(d_x)]
    set d_z [column $data v(d_z)]
    set found {}
    foreach fall $falls {
        set end [expr {$fall + 8 * $period}]
        if {$end > [lindex $times end]} {
            break
        }
        set before [expr {$end - $period / 2.0}]
        set residue [expr {[value_at $times $voutp $end] - [value_at $times $voutn $end]}]
        set earlier [expr {[value_at $times $voutp $before] - [value_at $times $voutn $before]}]
        lappend found [list $fall $residue [value_at $times $d_x $end] [value_at $times $d_z $end] \
            [expr {abs($residue - $earlier)}]]
    }
    return $found
}

# Output common mode at each sampling instant of the next stage
proc stage::common_modes {data period logic_high} {
    set times [column $data time]
    set falls [crossings $times [column $data v(xdut.phi1e)] [expr {$logic_high / 2.0}] fall]
    set voutp [column $data v(voutp)]
    set voutn [column $data v(voutn)]
    set found {}
    foreach fall $falls {
        set end [expr {$fall + 8 * $period}]
        if {$end > [lindex $times end]} {
            break
        }
        lappend found [expr {([value_at $times $voutp $end] + [value_at $times $voutn $end]) / 2.0}]
    }
    return $found
}

# Mean shift of X and Z mode from their errors at +0.3 V and -0.3 V
proc stage::measured_shift {error_x error_z shift_nominal} {
    return [expr {$shift_nominal - ($error_x - $error_z) / 2.0}]
}

# Step, straightness and monotonicity of the shift against the summed code
# The line is the least-squares fit. Returns a dict: step (volts a code),
# worst (signed deviation from the line, volts), worst_total (its code),
# smallest and largest (steps between neighbours) and monotonic (1 or 0).
proc stage::trim_linearity {totals shifts} {
    set count [llength $totals]
    if {$count < 3 || $count != [llength $shifts]} {
        error "trim record of [llength $totals] codes and [llength $shifts] shifts"
    }
    foreach total $totals shift $shifts {
        if {![string is integer -strict $total] || ![string is double -strict $shift]} {
            error "trim record entry '$total $shift' is not a code and a number"
        }
    }
    set previous ""
    foreach total $totals {
        if {$previous ne "" && $total <= $previous} {
            error "trim record codes do not rise at $total"
        }
        set previous $total
    }

    # Fit the line
    set sum_x 0.0
    set sum_y 0.0
    foreach total $totals shift $shifts {
        set sum_x [expr {$sum_x + $total}]
        set sum_y [expr {$sum_y + $shift}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach total $totals shift $shifts {
        set sxx [expr {$sxx + ($total - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($total - $mean_x) * ($shift - $mean_y)}]
    }
    set step [expr {$sxy / $sxx}]

    # Deviation from the line
    set worst ""
    set deviations {}
    foreach total $totals shift $shifts {
        set deviation [expr {$shift - $mean_y - $step * ($total - $mean_x)}]
        lappend deviations $deviation
        if {$worst eq "" || abs($deviation) > abs($worst)} {
            set worst $deviation
            set worst_total $total
        }
    }

    # Steps between neighbours, per code
    set steps {}
    foreach a [lrange $totals 0 end-1] b [lrange $totals 1 end] ya [lrange $shifts 0 end-1] yb [lrange $shifts 1 end] {
        lappend steps [expr {($yb - $ya) / ($b - $a)}]
    }
    set steps [lsort -real $steps]
    set smallest [lindex $steps 0]
    set largest [lindex $steps end]
    set monotonic [expr {$step > 0 ? $smallest > 0 : $largest < 0}]
    return [dict create step $step worst $worst worst_total $worst_total deviations $deviations \
        smallest $smallest largest $largest monotonic $monotonic]
}
