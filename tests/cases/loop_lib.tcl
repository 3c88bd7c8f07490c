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

# A small extracted core: two fingers of the pair on each side, a tie device on inp
# that is not in the pair, the port list continued over a second line
set core_text {* extracted
.subckt mdac_core a1p inp inn outp
+ vdda vss
X1 xsplit_xota_sp inp xsplit_xota_tail vss sg13_lv_nmos w=3.5u l=0.5u
X2 xsplit_xota_tail inp xsplit_xota_sp vss sg13_lv_nmos w=3.5u l=0.5u
X3 xsplit_xota_sn inn xsplit_xota_tail vss sg13_lv_nmos w=3.5u l=0.5u
X4 xsplit_xota_tail inn xsplit_xota_sn vss sg13_lv_nmos w=3.5u l=0.5u
X5 inp vss vcm vss sg13_lv_nmos w=2u l=0.13u
X6 kd inp vss vss sg13_lv_nmos w=0.5u l=1u
.ends
.subckt other inp
X9 a inp xsplit_xota_tail vss sg13_lv_nmos w=1u l=1u
.ends
}

check break_core_moves_pair_gates_only {
    waveform $scratch/core.spice $core_text
    loop::break_core $scratch/core.spice $scratch/broken.spice
    set handle [open $scratch/broken.spice r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.subckt mdac_core_break a1p inp inn outp$} $text]} { error "sub-circuit not renamed: $text" }
    if {![regexp {\+ vdda vss\n\+ gp gn\n} $text]} { error "ports gp gn not added after the port list" }
    foreach {device gate} {X1 gp X2 gp X3 gn X4 gn X5 vss X6 inp X9 inp} {
        if {![regexp -line "^$device \\S+ $gate " $text]} { error "$device has not its gate on $gate" }
    }
}

check break_core_unequal_or_missing_fails {
    waveform $scratch/uneven.spice [string map {"X4 xsplit_xota_tail inn" "X4 xsplit_xota_tail vss"} $core_text]
    fails {loop::break_core $scratch/uneven.spice $scratch/broken.spice} "unequal input-pair fingers*"
    waveform $scratch/nopair.spice [string map {" inn xsplit" " vss xsplit"} $core_text]
    fails {loop::break_core $scratch/nopair.spice $scratch/broken.spice} "no input-pair device with its gate on inn*"
    waveform $scratch/nocore.spice [string map {mdac_core other_core} $core_text]
    fails {loop::break_core $scratch/nocore.spice $scratch/broken.spice} "*has no subcircuit mdac_core"
    fails {loop::break_core $scratch/absent.spice $scratch/broken.spice} "no netlist*"
}

check subcircuit_cut_out {
    waveform $scratch/two.spice "* two\n.subckt first a b\nr1 a b 1k\n.ends first\n\n.subckt second a\nr2 a 0 2k\n.ends second\n"
    set text [loop::subcircuit $scratch/two.spice second]
    if {$text ne ".subckt second a\nr2 a 0 2k\n.ends second"} { error "cut out: '$text'" }
    set text [loop::subcircuit $scratch/two.spice first]
    if {[string match "*r2*" $text] || ![string match "*r1 a b 1k*" $text]} { error "cut out: '$text'" }
    fails {loop::subcircuit $scratch/two.spice third} "*has no sub-circuit third"
    fails {loop::subcircuit $scratch/none.spice first} "no netlist*"
}

check figures_read_and_garbled_fail {
    waveform $scratch/run.log "Circuit: x\nphase_margin_deg = 6.1234e+01\nf_dm                =  1.2e+08\nv(outp) = 6.8e-01\ngain = -3\n"
    lassign [loop::figures $scratch/run.log] found
    near [dict get $found phase_margin_deg] 61.234 1e-6
    near [dict get $found gain] -3 1e-9
    if {[dict size $found] != 2} { error "read $found" }
    waveform $scratch/bad.log "phase_margin_deg = nan\n"
    fails {loop::figures $scratch/bad.log} "*prints phase_margin_deg as 'nan'"
    fails {loop::figures $scratch/nolog.log} "no log*"
}

check working_levels_read_and_judged {
    set text "Doing analysis\nv(vcm) = 6.9e-01\nv(outp) = 6.85e-01\nv(outn) = 7.05e-01\nv(tie) = 6.8e-01\n"
    set levels [loop::working_levels $text tie]
    near [dict get $levels tie] 0.68 1e-9
    near [dict get $levels outn] 0.705 1e-9
    # an output 0.2 V below vcm, on either side, is the dead state
    fails {loop::working_levels [string map {"v(outp) = 6.85e-01" "v(outp) = 4.9e-01"} $text] {}} "outp sits at 4.9e-01 V*"
    fails {loop::working_levels [string map {"v(outn) = 7.05e-01" "v(outn) = 4.9e-01"} $text] {}} "outn sits at 4.9e-01 V*"
    fails {loop::working_levels $text gp} "no operating point of gp*"
    fails {loop::working_levels [string map {"6.9e-01" "nan?"} $text] {}} "no operating point of vcm*"
}

check break_runs_name_the_data_and_sources {
    set text [loop::break_runs /tmp/x.dat]
    foreach line {"alter @vbp[acmag] = 0" "alter @ibn[acmag] = 0.5" "wrdata /tmp/x.dat tv_re tv_im ti_re ti_im" "let tv_re = real({$first}.tv)"} {
        if {[string first $line $text] < 0} { error "missing '$line'" }
    }
    if {[regexp -all {ac dec} $text] != 2} { error "not two ac runs" }
}

check stage_levels_lines {
    set text [loop::stage_levels]
    foreach line {"vdda vdda 0 {vdd}" "ibias vdda ibias 10u" "ehi hi 0 vol='v(vcb) + vddd'"} {
        if {[string first $line $text] < 0} { error "missing '$line'" }
    }
    if {![regexp -line {^xbias ibias vcm vcm_b vcb ib_ota .* bias$} $text]} { error "no bias block" }
}
