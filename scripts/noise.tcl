#!/usr/bin/env tclsh
# Noise estimate bench

set here [file dirname [file normalize [info script]]]
source [file join $here noise_lib.tcl]
source [file join $here stage_lib.tcl]
source [file join $here stage_run.tcl]

stage::require_env noise {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP}
set folder $env(SIGNOFF_DIR)
set window 6.25e-9
set ceq 500e-15

# Common part of the three decks: bias, levels, supplies
set common {
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
ibias vdda ibias 10u
xbias ibias vcm vcm_b vcb ib_ota ib_cmph ib_cmpl ib_srcp ib_srcn vdda 0 bias
* boosted and logic gate levels held for the small-signal state
vhigh high vcb {vddd}
vlogic logic 0 {vddd}
}

# Core, input switches and next-stage load in one phase
# phase is sample (phi1 of this stage) or amplify (phi2, load sampling)
proc core_deck {phase} {
    global common
    if {$phase eq "sample"} {
        set p1e high
        set p1e_n 0
        set p2 0
        set p2_n logic
        set switch logic
        set switch_n 0
        set boost {bstp_dc bstn_dc}
    } else {
        set p1e 0
        set p1e_n logic
        set p2 high
        set p2_n 0
        set switch 0
        set switch_n logic
        set boost {0 0}
    }
    lassign $boost bstp bstn
    set text "* $phase configuration\n$common"
    append text "
* input driver at vcm through 50 ohm
bdrive drive 0 v = v(vcm)
rinp drive vinp 50
rinn drive vinn 50
vbstp bstp_dc vinp {vddd}
vbstn bstn_dc vinn {vddd}
xswp vinp a1p a2p kn $switch $switch_n $bstp vddd 0 input_switch
xswn vinn a1n a2n kp $switch $switch_n $bstn vddd 0 input_switch
xdut a1p a2p kp a1n a2n kn inp inn outp outn cmc vcm vcm_b ib_ota
+ $p1e $p1e_n $p2 $p2_n 0 logic 0 logic vdda 0 mdac_core
xcmph vinp vinn 0 qh qhn ib_cmph vdda 0 comparator
xcmpl vinn vinp 0 ql qln ib_cmpl vdda 0 comparator
* shift source idle into the dump node
xsrc inp inn vcm_b 0 logic 0 logic logic 0 0 0 0 0 logic 0 0 0 0 logic ib_srcp ib_srcn vdda 0 cmrs_source
* cmc at the level that the CMFB's refresh holds it to (vdda + Vocm - vcm).
* Only capacitors hold it in the circuit, and at DC the leakage of the off
* switches would take it to vdda. It carries common mode alone, so the
* differential noise does not see it.
bcmc cmc 0 v = v(vdda) + (v(outp) + v(outn)) / 2 - v(vcm)
"
    if {$phase eq "amplify"} {
        append text "
* DC path for the floating OTA inputs, noiseless: the input common mode of
* phi2 (2 Vocm + vcm_b - 2 vcm with the input at vcm) and unity feedback
* of the differential output
bdcp inp_dc 0 v = v(vcm_b) + 2 * ((v(outp) + v(outn)) / 2 - v(vcm)) + (v(outp) - v(outn)) / 2
bdcn inn_dc 0 v = v(vcm_b) + 2 * ((v(outp) + v(outn)) / 2 - v(vcm)) - (v(outp) - v(outn)) / 2
rdcp inp_dc inp 1e8 noisy=0
rdcn inn_dc inn 1e8 noisy=0
* next stage sampling this residue
ibias_load vdda ibias_load 10u
xbias_load ibias_load vcm_load vcm_b_load vcb_load ib_ota_load c1 c2 sp sn vdda 0 bias
vhigh_load high_load vcb_load {vddd}
vlbstp lbstp outp {vddd}
vlbstn lbstn outn {vddd}
xlswp outp la1p la2p lkn logic 0 lbstp vddd 0 input_switch
xlswn outn la1n la2n lkp logic 0 lbstn vddd 0 input_switch
xload la1p la2p lkp la1n la2n lkn linp linn loutp loutn lcmc vcm_load vcm_b_load ib_ota_load
+ high_load 0 0 logic 0 logic 0 logic vdda 0 mdac_core
xlcmph outp outn 0 lqh lqhn c1 vdda 0 comparator
xlcmpl outn outp 0 lql lqln c2 vdda 0 comparator
bcmc_load lcmc 0 v = v(vdda) + (v(loutp) + v(loutn)) / 2 - v(vcm_load)
xdsp sp sp vdda vdda sg13_lv_pmos w=2u l=2u
xdsn sn sn 0 0 sg13_lv_nmos w=1u l=2u
bout sense 0 v = v(outp) - v(outn)
.noise v(sense) vdrive_dummy dec 40 1k 100g
vdrive_dummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k noisy=0
"
    } else {
        append text "
* charge held on C1 and C2 of each side at the sampling instant
bout sense 0 v = v(a1p) - v(inp) + v(a2p) - v(xdut.b2p) - (v(a1n) - v(inn) + v(a2n) - v(xdut.b2n))
.noise v(sense) vdrive_dummy dec 40 1k 100g
vdrive_dummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k noisy=0
"
    }
    return $text
}

# Shift source in X mode into two held OTA inputs, current to voltage
proc source_deck {} {
    global common
    return "* shift source configuration\n$common
vinp inp_held 0 0.70
vinn inn_held 0 0.70
vmeasp inp_held inp 0
vmeasn inn_held inn 0
xsrc inp inn vcm_b logic 0 0 logic 0 logic 0 0 0 0 logic 0 0 0 0 logic ib_srcp ib_srcn vdda 0 cmrs_source
* current into inp plus current out of inn, as volts per microampere
bout sense 0 v = 1e6 * (i(vmeasn) - i(vmeasp))
.noise v(sense) vdrive_dummy dec 40 1k 100g
vdrive_dummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k noisy=0
"
}

# Settle a deck in a transient from its outputs at vcm and return the node
# voltages at its end. The OTA also has a dead state (inputs and outputs
# near 0.2 V, input pair off), which an operating point from scratch finds.
proc settled_state {name body outputs} {
    global folder env
    set deck [file join $folder ${name}_settle.sp]
    set handle [open $deck w]
    puts $handle "* settle $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle [regsub -all -line {^\.noise.*$} $body ""]
    puts $handle ".ic [join [lmap node [concat $outputs inp inn] {format v(%s)=0.68 $node}] { }]"
    puts $handle ".tran 1n 1u uic"
    puts $handle ".control\nrun\nset wr_vecnames\nset wr_singlescale\noption numdgt=8\nwrdata [file join $folder ${name}_settle.dat] all\nquit\n.endc\n.end"
    close $handle
    stage::simulate [list $deck]
    return [noise::final_state [stage::read_wrdata [file join $folder ${name}_settle.dat]]]
}

# Write, run and read one noise deck
# With outputs given, the operating point starts from the settled state and
# must hold the outputs at vcm: a deck that settles elsewhere still gives a
# spectrum, only a wrong one.
proc run_noise {name body {outputs {}}} {
    global folder env
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* noise $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle $body
    if {[llength $outputs] > 0} {
        foreach line [lmap pair [settled_state $name $body $outputs] {format ".nodeset %s" $pair}] {
            puts $handle $line
        }
    }
    set show [expr {[llength $outputs] > 0 ? "op\nprint v(vcm) [join [lmap node $outputs {format v(%s) $node}] { }]\n" : ""}]
    puts $handle ".control\n${show}run\nsetplot noise1\nset wr_singlescale\nset wr_vecnames\noption numdgt=8\nwrdata [file join $folder $name.dat] onoise_spectrum\nquit\n.endc\n.end"
    close $handle
    stage::simulate [list $deck]
    if {[llength $outputs] > 0} {
        set handle [open [file join $folder $name.log] r]
        set text [read $handle]
        close $handle
        noise::check_outputs $text $outputs 0.1
    }
    return [noise::read_density [file join $folder $name.dat]]
}

if {[catch {
    # Sampled noise held on C1 and C2 (kT/C and OTA noise stored)
    lassign [run_noise sample [core_deck sample] {outp outn}] frequencies densities
    set sampled [noise::integrate $frequencies $densities]

    # OTA and switch noise at the output in the amplification phase
    lassign [run_noise amplify [core_deck amplify] {outp outn}] frequencies densities
    set amplified [noise::integrate $frequencies $densities]

    # Shift current noise over the window, 1 V per uA in the deck
    lassign [run_noise source [source_deck]] frequencies densities
    set current [lmap value $densities {expr {$value * 1e-12}}]
    set shifted [noise::window_variance $frequencies $current $window $ceq]
} message]} {
    puts stderr "noise: $message"
    exit 1
}

# Refer the output variances to the input (gain 2)
set parts [dict create sampled $sampled amplified $amplified shift $shifted]
set total 0.0
dict for {name variance} $parts {
    set input [expr {sqrt($variance) / 2.0}]
    puts [format "%s_uvrms = %.2f" $name [expr {1e6 * $input}]]
    set total [expr {$total + $variance / 4.0}]
}
puts "noise: estimate from .noise at $env(SIGNOFF_TEMP) C from 1 kHz to 100 GHz, not a periodic noise analysis"
puts [format "input_estimate_uvrms = %.2f" [expr {1e6 * sqrt($total)}]]
