#!/usr/bin/env tclsh
# Loop gain of the extracted MDAC core

set here [file dirname [file normalize [info script]]]
source [file join $here stage_lib.tcl]
source [file join $here stage_run.tcl]
source [file join $here loop_lib.tcl]

stage::require_env core_loop {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
set folder $env(SIGNOFF_DIR)
set root [pwd]

set broken [file join $folder core_break.spice]
set data [file join $folder core_loop.dat]
set deck [file join $folder core_loop.sp]
if {[catch {
    loop::break_core $env(SIGNOFF_NETLIST) $broken
    set handle [open $deck w]
    puts $handle "* core loop in amplification, broken at the input-pair gates
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $broken
.include [file join $root build netlist input_switch.spice]
.include [file join $root build netlist comparator.spice]
.include [file join $root build netlist cmrs_source.spice]
.include [file join $root build netlist bias.spice]
.param lbig=1e6

[loop::stage_levels]
* the stage input at vcm through 50 ohm
evin vin_src 0 vol='v(vcm)'
rin vin_src vin 50

* core under test in amplification (phi2), with its input switches open, its idle
* shift source and its comparators
xa a1p a2p kp a1n a2n kn inp inn outp outn cmc vcm vcm_b ib_ota
+ lo dh hi lo lo dh lo dh vdda 0 gp gn mdac_core_break
xswp vin a1p a2p kn lo dh lo vddd 0 input_switch
xswn vin a1n a2n kp lo dh lo vddd 0 input_switch
xsrc inp inn vcm_b 0 dh 0 dh dh 0 0 0 0 0 dh 0 0 0 0 dh ib_srcp ib_srcn vdda 0 cmrs_source
xcmph vin vin 0 qh qhn ib_cmph vdda 0 comparator
xcmpl vin vin 0 ql qln ib_cmpl vdda 0 comparator

* break: a zero-volt source from the gates to the network and a current source into
* the network, driven one after the other
vbp gp inp dc 0 ac 0.5
vbn gn inn dc 0 ac 0.5 180
ibp 0 inp dc 0 ac 0
ibn 0 inn dc 0 ac 0 180

* DC only: F through a1, the network side of the OTA inputs at the phi2 input common
* mode with unity differential feedback, cmc where the CMFB holds it. The input common
* mode follows vcm rather than the outputs: taken from the outputs, it also lets the
* dead state (outputs and inputs low) solve the DC equations, and source stepping
* lands there.
la1p a1p vin {lbig}
la1n a1n vin {lbig}
eshp shp 0 vol='2 * v(vcm) + v(vcm_b) - 2 * v(vin_src) + (v(outp) - v(outn)) / 2'
eshn shn 0 vol='2 * v(vcm) + v(vcm_b) - 2 * v(vin_src) - (v(outp) - v(outn)) / 2'
lshp shp inp {lbig}
lshn shn inn {lbig}
ecmc cmcs 0 vol='vdd + (v(outp) + v(outn)) / 2 - v(vcm)'
lcmc cmcs cmc {lbig}

* next stage sampling the residue, its own core extracted as well
ebstp bstp 0 vol='v(outp) + vddd'
ebstn bstn 0 vol='v(outn) + vddd'
xnswp outp na1p na2p nkn dh lo bstp vddd 0 input_switch
xnswn outn na1n na2n nkp dh lo bstn vddd 0 input_switch
xn na1p na2p nkp na1n na2n nkn ninp ninn noutp noutn ncmc vcm vcm_b nib
+ hi lo lo dh lo dh lo dh vdda 0 mdac_core
inib vdda nib 10u
xnsrc ninp ninn vcm_b 0 dh 0 dh dh 0 0 0 0 0 dh 0 0 0 0 dh nisrp nisrn vdda 0 cmrs_source
inisrp nisrp 0 10u
inisrn vdda nisrn 10u
xncmph outp outn lo nqh nqhn nicph vdda 0 comparator
xncmpl outn outp lo nql nqln nicpl vdda 0 comparator
inicph vdda nicph 10u
inicpl vdda nicpl 10u
* DC only: its inputs at the output common mode of the core under test
enfp nfp 0 vol='(v(outp) + v(outn) + v(noutp) - v(noutn)) / 2'
enfn nfn 0 vol='(v(outp) + v(outn) - v(noutp) + v(noutn)) / 2'
lnfp nfp ninp {lbig}
lnfn nfn ninn {lbig}
encm ncms 0 vol='vdd + (v(noutp) + v(noutn)) / 2 - v(vcm)'
lncm ncms ncmc {lbig}

* start both OTAs in their working state, not in the dead one at low common mode
.nodeset v(outp)=0.67 v(outn)=0.67 v(inp)=0.67 v(inn)=0.67 v(gp)=0.67 v(gn)=0.67
.nodeset v(noutp)=0.67 v(noutn)=0.67 v(ninp)=0.67 v(ninn)=0.67 v(cmc)=1.2 v(ncmc)=1.2

.control
set num_threads=1
op
print v(vcm) v(vcm_b) v(outp) v(outn) v(inp) v(inn)
[loop::break_runs $data]
quit
.endc
.end"
    close $handle
    stage::simulate [list $deck]

    set handle [open [file rootname $deck].log r]
    set text [read $handle]
    close $handle
    set levels [loop::working_levels $text {}]

    lassign [loop::read_break $data] frequencies ratios
    lassign [loop::margin $frequencies $ratios] margin crossover gain
} message]} {
    puts stderr "core_loop: $message"
    exit 1
}
puts [format "phase_margin_deg = %.2f" $margin]
puts [format "ugf_mhz = %.2f" [expr {$crossover / 1e6}]]
puts [format "loop_gain_db = %.2f" $gain]
puts [format "output_cm_error_mv = %.2f" [expr {1e3 * (([dict get $levels outp] + [dict get $levels outn]) / 2 - [dict get $levels vcm])}]]
