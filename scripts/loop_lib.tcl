# Loop gain from a double-injection break

namespace eval loop {}

# Complex numbers as {re im}
proc loop::mul {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc loop::div {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { error "division by zero in the return ratio" }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Return ratio from the two injections, T = (Tv Ti - 1) / (Tv + Ti + 2)
proc loop::combine {tv ti} {
    lassign $tv vr vi; lassign $ti ir ii
    set top [mul $tv $ti]
    lset top 0 [expr {[lindex $top 0] - 1}]
    return [div $top [list [expr {$vr + $ir + 2}] [expr {$vi + $ii}]]]
}

# Read a wrdata file with frequency, tv_re, tv_im, ti_re and ti_im; returns the
# frequencies and the return ratio at each
proc loop::read_break {path} {
    set data [stage::read_wrdata $path]
    set frequencies [stage::column $data frequency]
    set ratios {}
    foreach vr [stage::column $data tv_re] vi [stage::column $data tv_im] \
            ir [stage::column $data ti_re] ii [stage::column $data ti_im] {
        lappend ratios [combine [list $vr $vi] [list $ir $ii]]
    }
    if {[llength $frequencies] < 10} { error "$path holds [llength $frequencies] points" }
    return [list $frequencies $ratios]
}

# Phase margin at the first falling unity crossing of the return ratio: the phase
# is unwrapped from the lowest frequency and interpolated in log frequency.
# Returns the margin (deg), the crossover (Hz) and the gain at the lowest frequency (dB).
proc loop::margin {frequencies ratios} {
    set pi [expr {acos(-1)}]
    set phases {}
    set gains {}
    set previous {}
    foreach ratio $ratios {
        lassign $ratio re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} { error "return ratio is zero" }
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $previous < -180} { set phase [expr {$phase + 360}] }
        }
        lappend phases $phase
        lappend gains [expr {20 * log10($magnitude)}]
        set previous $phase
    }
    for {set i 1} {$i < [llength $gains]} {incr i} {
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        if {$g0 >= 0 && $g1 < 0} {
            set f0 [lindex $frequencies [expr {$i - 1}]]
            set f1 [lindex $frequencies $i]
            set part [expr {$g0 / ($g0 - $g1)}]
            set crossover [expr {exp(log($f0) + $part * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$i - 1}]]
            set phase [expr {$p0 + $part * ([lindex $phases $i] - $p0)}]
            set margin [expr {180 + $phase - 360 * ceil($phase / 360.0)}]
            return [list $margin $crossover [lindex $gains 0]]
        }
    }
    error "the return ratio never falls through 0 dB (from [format %.1f [lindex $gains 0]] dB to [format %.1f [lindex $gains end]] dB)"
}

# Copy the extracted core with the gates of the OTA input pair moved onto two new
# ports (gp, gn). The extraction joins those gates to inp and inn, the OTA's own
# nodes are named after the schematic's (xsplit_xota_...), and the input pair is the
# only device from the tail to sp or sn.
proc loop::break_core {netlist target} {
    if {![file exists $netlist]} { error "no netlist $netlist" }
    set handle [open $netlist r]
    set lines [split [read $handle] "\n"]
    close $handle
    set out {}
    set inside 0
    set moved {inp 0 inn 0}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+mdac_core\s} $line]} {
            set inside 1
            set line [string map {"mdac_core " "mdac_core_break "} $line]
            set header [llength $out]
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^x\S*\s+(\S+)\s+(inp|inn)\s+(\S+)\s+\S+\s+sg13_lv_nmos\s} $line -> drain gate source]} {
            set pair [expr {$gate eq "inp" ? "xsplit_xota_sp" : "xsplit_xota_sn"}]
            if {[lsort [list $drain $source]] eq [lsort [list $pair xsplit_xota_tail]]} {
                set words [regexp -all -inline {\S+} $line]
                lset words 2 [expr {$gate eq "inp" ? "gp" : "gn"}]
                set line [join $words " "]
                dict incr moved $gate
            }
        }
        lappend out $line
    }
    if {![info exists header]} { error "$netlist has no subcircuit mdac_core" }
    # the port list may run on over continuation lines: add the ports on a line of their own
    set next [expr {$header + 1}]
    while {[string match "+*" [lindex $out $next]]} { incr next }
    set out [linsert $out $next "+ gp gn"]
    dict for {gate count} $moved {
        if {$count == 0} { error "no input-pair device with its gate on $gate in $netlist" }
        puts "break_core: $count fingers of the input pair moved from $gate"
    }
    if {[dict get $moved inp] != [dict get $moved inn]} { error "unequal input-pair fingers moved: $moved" }
    set handle [open $target w]
    puts $handle [join $out "\n"]
    close $handle
}

# Sub-circuit NAME cut out of a netlist file
proc loop::subcircuit {path name} {
    if {![file exists $path]} { error "no netlist $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set pattern "(?wi)^\\.subckt\\s+$name\\s.*?^\\.ends\\s+$name\[ \t\]*$"
    if {![regexp $pattern $text found]} { error "$path has no sub-circuit $name" }
    return $found
}

# Figures that a log prints as 'name = number', as a dictionary, and the log's text
proc loop::figures {log} {
    if {![file exists $log]} { error "no log $log" }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set found {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        if {![regexp -nocase {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)(e[-+]?[0-9]+)?$} $value]} {
            error "$log prints $name as '$value'"
        }
        dict set found $name $value
    }
    return [list $found $text]
}

# Control lines of a break at the input-pair gates (gp, gn) against inp and inn: an .ac
# run with the voltage sources vbp and vbn driven, then one with the current sources ibp
# and ibn, and both halves of the return ratio written to DATA for loop::read_break
proc loop::break_runs {data} {
    return [string map [list @DATA@ $data] {ac dec 40 1k 3g
set first = "$curplot"
let tv = -(v(inp) - v(inn)) / (v(gp) - v(gn))
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ibp[acmag] = 0.5
alter @ibn[acmag] = 0.5
ac dec 40 1k 3g
let iy = i(vbn) - i(vbp)
let ti = (1 - iy) / iy
let tv_re = real({$first}.tv)
let tv_im = imag({$first}.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata @DATA@ tv_re tv_im ti_re ti_im}]
}

# Operating-point levels that a log prints as 'v(NAME) = number', as a dictionary; the
# outputs must lie within 0.1 V of vcm, or the loop is not the working one
proc loop::working_levels {text names} {
    set levels {}
    foreach name [lsort -unique [concat vcm outp outn $names]] {
        if {![regexp -line "^v\\($name\\) = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "no operating point of $name in the log"
        }
        dict set levels $name $value
    }
    foreach name {outp outn} {
        set value [dict get $levels $name]
        if {abs($value - [dict get $levels vcm]) > 0.1} {
            error "$name sits at $value V, more than 0.1 V from vcm ([dict get $levels vcm] V)"
        }
    }
    return $levels
}

# Deck lines of the stage's supplies, its logic levels (lo, dh), its bias block from
# 10 uA and the boosted phase level hi (vcb above vddd), as the loop decks share them
proc loop::stage_levels {} {
    return {* supplies, logic and boosted phase levels, the bias block from 10 uA
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlo lo 0 0
vdh dh 0 {vddd}
ibias vdda ibias 10u
xbias ibias vcm vcm_b vcb ib_ota ib_cmph ib_cmpl ib_srcp ib_srcn vdda 0 bias
ehi hi 0 vol='v(vcb) + vddd'}
}
