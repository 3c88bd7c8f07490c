# Loop-break cases

source [file join $root scripts loop_lib.tcl]

# Two-pole loop a0 / ((1 + jf/p1)(1 + jf/p2)) on a log grid, 40 points a decade
proc two_pole {a0 p1 p2} {
    set frequencies {}
    set ratios {}
    for {set n 0} {$n <= 280} {incr n} {
        set f [expr {10 ** (3 + $n / 40.0)}]
        set d [loop::mul [list 1 [expr {$f / $p1}]] [list 1 [expr {$f / $p2}]]]
        lappend frequencies $f
        lappend ratios [loop::div [list $a0 0] $d]
    }
    return [list $frequencies $ratios]
}

# Textbook margin: 180 - atan(fc/p1) - atan(fc/p2) at |T(fc)| = 1, by bisection
proc two_pole_margin {a0 p1 p2} {
    set low 1.0
    set high 1e12
    for {set n 0} {$n < 200} {incr n} {
        set f [expr {sqrt($low * $high)}]
        set gain [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$gain > 1} { set low $f } else { set high $f }
    }
    set pi [expr {acos(-1)}]
    return [expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / $pi}]
}

# The two injections that a known T and a split a between the two sides produce:
# 1 + Tv = (1 + T)(1 + a) and 1 + Ti = (1 + T)(1 + a) / a
proc injections {ratio split} {
    set one [list [expr {1 + [lindex $ratio 0]}] [lindex $ratio 1]]
    set product [loop::mul $one [list [expr {1 + [lindex $split 0]}] [lindex $split 1]]]
    set tv [list [expr {[lindex $product 0] - 1}] [lindex $product 1]]
    set quotient [loop::div $product $split]
    set ti [list [expr {[lindex $quotient 0] - 1}] [lindex $quotient 1]]
    return [list $tv $ti]
}

check two_pole_textbook_margin {
    # 60 dB, poles at 10 kHz and 10 MHz: about 52 deg
    lassign [two_pole 1000 1e4 1e7] frequencies ratios
    lassign [loop::margin $frequencies $ratios] margin crossover gain
    near $margin [two_pole_margin 1000 1e4 1e7] 0.5
    near [expr {log10($crossover)}] [expr {log10(7.86e6)}] 0.01
    near $gain 60 0.1
}

check two_pole_wide_spacing {
    # second pole 40 times further out: about 78 deg, far from a factor of two
    lassign [two_pole 100 1e5 4e8] frequencies ratios
    lassign [loop::margin $frequencies $ratios] margin
    near $margin [two_pole_margin 100 1e5 4e8] 0.5
}

check double_injection_recovers_loop {
    # Tv and Ti each differ from T, their combination does not
    lassign [two_pole 1000 1e4 1e7] frequencies ratios
    set combined {}
    foreach f $frequencies ratio $ratios {
        lassign [injections $ratio [list 0.3 [expr {$f / 3e7}]]] tv ti
        lappend combined [loop::combine $tv $ti]
    }
    lassign [loop::margin $frequencies $combined] margin
    near $margin [two_pole_margin 1000 1e4 1e7] 0.5
}

check inverted_loop_has_no_margin {
    # positive feedback: the same magnitudes with the sign flipped lose 180 deg
    lassign [two_pole 1000 1e4 1e7] frequencies ratios
    set flipped [lmap ratio $ratios {lmap part $ratio {expr {-$part}}}]
    lassign [loop::margin $frequencies $flipped] margin
    near $margin [expr {[two_pole_margin 1000 1e4 1e7] - 180}] 0.5
}

check break_file_known_answer {
    lassign [two_pole 1000 1e4 1e7] frequencies ratios
    set text " frequency tv_re tv_im ti_re ti_im\n"
    foreach f $frequencies ratio $ratios {
        lassign [injections $ratio {0.5 0.2}] tv ti
        append text " $f [lindex $tv 0] [lindex $tv 1] [lindex $ti 0] [lindex $ti 1]\n"
    }
    waveform $scratch/break.dat $text
    lassign [loop::read_break $scratch/break.dat] frequencies combined
    lassign [loop::margin $frequencies $combined] margin
    near $margin [two_pole_margin 1000 1e4 1e7] 0.5
}

check break_file_missing_or_garbled_fails {
    fails {loop::read_break $scratch/no_break.dat} "no waveform file*"
    waveform $scratch/garbled.dat " frequency tv_re tv_im ti_re ti_im\n 1e3 1 0 1 0\n 2e3 1 nan? 1 0\n"
    fails {loop::read_break $scratch/garbled.dat} "*no number*"
    waveform $scratch/columns.dat " frequency tv_re tv_im\n 1e3 1 0\n 2e3 1 0\n"
    fails {loop::read_break $scratch/columns.dat} "no column ti_re*"
}

check loop_without_crossing_fails {
    lassign [two_pole 0.5 1e4 1e7] frequencies ratios
    fails {loop::margin $frequencies $ratios} "*never falls through 0 dB*"
}
