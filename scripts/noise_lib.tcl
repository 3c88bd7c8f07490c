# Noise integration procedures

namespace eval noise {
    variable boltzmann 1.380649e-23
}

# Read a two-column spectrum (frequency, density per root hertz) and square it
proc noise::read_density {path} {
    if {![file exists $path]} {
        error "no spectrum file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set frequencies {}
    set densities {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 0]] || ![string is double -strict [lindex $values 1]]} {
            error "$path: garbled line '$line'"
        }
        lappend frequencies [lindex $values 0]
        lappend densities [expr {[lindex $values 1] ** 2}]
    }
    if {[llength $frequencies] < 10} {
        error "$path holds [llength $frequencies] points"
    }
    return [list $frequencies $densities]
}

# Trapezoidal integral of a power density over frequency
proc noise::integrate {frequencies densities} {
    set total 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            s0 [lrange $densities 0 end-1] s1 [lrange $densities 1 end] {
        set total [expr {$total + 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
    }
    return $total
}

# Log-log interpolation of a density
proc noise::density_at {frequencies densities frequency} {
    if {$frequency <= [lindex $frequencies 0]} {
        return [lindex $densities 0]
    }
    if {$frequency >= [lindex $frequencies end]} {
        return [lindex $densities end]
    }
    set index 1
    while {[lindex $frequencies $index] < $frequency} {
        incr index
    }
    set f0 [lindex $frequencies [expr {$index - 1}]]
    set f1 [lindex $frequencies $index]
    set s0 [lindex $densities [expr {$index - 1}]]
    set s1 [lindex $densities $index]
    if {$s0 <= 0 || $s1 <= 0} {
        return [expr {$s0 + ($s1 - $s0) * ($frequency - $f0) / ($f1 - $f0)}]
    }
    return [expr {exp(log($s0) + log($s1 / $s0) * log($frequency / $f0) / log($f1 / $f0))}]
}

# Output voltage variance of a current density integrated over a window
# (Eq. 3.31 for white noise): the integral of S(f) (sin(pi f T) / (pi f))^2 over
# Ceq^2 from the lowest analysed frequency. Below 1/(10 T) the weight is smooth
# and flicker noise needs a log grid; up to 20/T a fine linear grid follows the
# sine; past 20/T the sine squared is taken at its mean of one half.
proc noise::window_variance {frequencies densities window capacitance} {
    set pi [expr {acos(-1)}]
    set bottom [lindex $frequencies 0]
    set split [expr {0.1 / $window}]
    set knee [expr {20.0 / $window}]
    set total 0.0

    # integrate the flicker region on a log grid
    set factor [expr {pow(10, 0.01)}]
    set f $bottom
    while {$f < $split} {
        set next [expr {min($f * $factor, $split)}]
        set s0 [expr {[density_at $frequencies $densities $f] * [window_weight $f $window]}]
        set s1 [expr {[density_at $frequencies $densities $next] * [window_weight $next $window]}]
        set total [expr {$total + 0.5 * ($s0 + $s1) * ($next - $f)}]
        set f $next
    }

    # integrate the sine region on a linear grid
    set steps 20000
    set step [expr {($knee - $split) / $steps}]
    set previous [expr {[density_at $frequencies $densities $split] * [window_weight $split $window]}]
    for {set n 1} {$n <= $steps} {incr n} {
        set f [expr {$split + $n * $step}]
        set value [expr {[density_at $frequencies $densities $f] * [window_weight $f $window]}]
        set total [expr {$total + 0.5 * ($previous + $value) * $step}]
        set previous $value
    }

    # add the tail at the mean of the sine squared
    set f $knee
    set top [lindex $frequencies end]
    set factor [expr {pow($top / $knee, 1.0 / 400)}]
    while {$f < $top} {
        set next [expr {$f * $factor}]
        set s0 [expr {[density_at $frequencies $densities $f] / (2 * ($pi * $f) ** 2)}]
        set s1 [expr {[density_at $frequencies $densities $next] / (2 * ($pi * $next) ** 2)}]
        set total [expr {$total + 0.5 * ($s0 + $s1) * ($next - $f)}]
        set f $next
    }
    return [expr {$total / $capacitance ** 2}]
}

# Window weight (sin(pi f T) / (pi f))^2
proc noise::window_weight {frequency window} {
    set x [expr {acos(-1) * $frequency}]
    return [expr {(sin($x * $window) / $x) ** 2}]
}

# White drain current density 4 k T gamma gm
proc noise::white_current {gm temperature_c gamma} {
    variable boltzmann
    return [expr {4 * $boltzmann * ($temperature_c + 273.15) * $gamma * $gm}]
}

# Fail unless each printed output lies within tolerance of the printed vcm
proc noise::check_outputs {text outputs tolerance} {
    if {![regexp {(?n)^v\(vcm\)\s*=\s*(\S+)} $text -> vcm] || ![string is double -strict $vcm]
            || [string match -nocase *nan* $vcm]} {
        error "no operating point of vcm in the log"
    }
    foreach node $outputs {
        if {![regexp "(?n)^v\\($node\\)\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]
                || [string match -nocase *nan* $value]} {
            error "no operating point of $node in the log"
        }
        if {abs($value - $vcm) > $tolerance} {
            error [format "operating point of %s is %.4f V, %+.1f mV from vcm" $node $value [expr {1e3 * ($value - $vcm)}]]
        }
    }
}

# Node voltages at the end of a waveform dict (stage::read_wrdata), as
# nodeset entries; branch currents and the devices' inner nodes are left out
proc noise::final_state {data} {
    set state {}
    dict for {name values} $data {
        if {$name eq "time" || [string match *#* $name] || [string match i(* $name]} {
            continue
        }
        set value [lindex $values end]
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "'$value' at the end of $name is no number"
        }
        set node [expr {[string match v(* $name] ? $name : "v($name)"}]
        lappend state "$node=$value"
    }
    if {[llength $state] == 0} {
        error "no node voltage in the state"
    }
    return $state
}
