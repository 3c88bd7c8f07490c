#!/usr/bin/env tclsh
# OTA loop gains of the MDAC core
#
# Two runs at each corner and temperature:
# - benches/ota_loop.sp, with the cells that signoff gives (the extracted core among
#   them) in place of its own includes: the amplification and common-mode margins from
#   Blackman's relation, the feedback factor, the gain and the saturation margins;
# - the sampling loop of the extracted core, broken at the gates of the OTA input pair by
#   double injection (a zero-volt source and a current source, two .ac runs).

set here [file dirname [file normalize [info script]]]
source [file join $here stage_lib.tcl]
source [file join $here stage_run.tcl]
source [file join $here loop_lib.tcl]

stage::require_env ota_loop {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
set folder $env(SIGNOFF_DIR)
set root [pwd]

# benches/ota_loop.sp with its includes replaced: the kit's header and signoff's cells
# first, then the deck's own includes, of which the schematic core file gives only
# mdac_core_split (mdac_core itself is the extracted one)
proc blackman_deck {source target root} {
    global env
    set handle [open $source r]
    set lines [split [read $handle] "\n"]
    close $handle
    set split [file join [file dirname $target] mdac_core_split.spice]
    set handle [open $split w]
    puts $handle [loop::subcircuit [file join $root spice mdac_core.spice] mdac_core_split]
    close $handle
    set out [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set includes 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            set path [file normalize [file join [file dirname $source] $path]]
            if {$path eq [file join $root spice mdac_core.spice]} { set path $split }
            set line ".include $path"
            incr includes
        }
        lappend out $line
    }
    if {$includes == 0} { error "$source includes no cells" }
    set handle [open $target w]
    puts $handle [join $out "\n"]
    close $handle
}

# The sampling loop: phi1e and phi1 closed, phi2 open, the stage input at vcm through
# 50 ohm on each side, the idle shift source, the comparators, the bias block from
# 10 uA and the stage's wire loads; the next stage amplifying its own residue as the
# load (its input switches open, its comparators on their own bias block).
proc sampling_deck {target broken data root} {
    global env
    set handle [open $target w]
    puts $handle "* OTA loop in the sampling configuration, broken at the input-pair gates
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $broken
.include [file join $root spice quoshift_stage.spice]
.param lbig=1e9

[loop::stage_levels]

* stage input at vcm, each side through 50 ohm, into the bootstrapped switches (on)
evin vin_src 0 vol='v(vcm)'
rinp vin_src vinp 50
rinn vin_src vinn 50
ebstp bstp 0 vol='v(vinp) + vddd'
ebstn bstn 0 vol='v(vinn) + vddd'
xswp vinp a1p a2p kn dh lo bstp vddd 0 input_switch
xswn vinn a1n a2n kp dh lo bstn vddd 0 input_switch

* core under test
xdut a1p a2p kp a1n a2n kn inp inn outp outn cmc vcm vcm_b ib_ota
+ hi lo lo dh lo dh lo dh vdda 0 gp gn mdac_core_break
* shift source idle, its currents in the dump path (trim code 16)
xsrc inp inn vcm_b 0 dh 0 dh dh 0 0 0 0 0 dh 0 0 0 0 dh ib_srcp ib_srcn vdda 0 cmrs_source
xcmph vinp vinn 0 qh qhn ib_cmph vdda 0 comparator
xcmpl vinn vinp 0 ql qln ib_cmpl vdda 0 comparator
xwires vinp vinn a1p a2p kp a1n a2n kn inp inn outp outn vcm_b vcb
+ hi lo lo dh 0 0 0 dh qh ql 0 stage_wires

* break: a zero-volt source from the gates to the network and a current source into
* the network, driven one after the other
vbp gp inp dc 0 ac 0.5
vbn gn inn dc 0 ac 0.5 180
ibp 0 inp dc 0 ac 0
ibn 0 inn dc 0 ac 0 180

* DC only: the OTA inputs at a common-mode level that the control part sets to the
* output common mode and at the differential output, so that no DC current is left in
* the unity-gain switches; cmc where the CMFB holds it
vtie tie 0 dc 0.65
etp tiep 0 vol='v(tie) + (v(outp) - v(outn)) / 2'
etn tien 0 vol='v(tie) - (v(outp) - v(outn)) / 2'
ltp tiep inp {lbig}
ltn tien inn {lbig}
ecmc cmcs 0 vol='vdd + (v(outp) + v(outn)) / 2 - v(vcm)'
lcmc cmcs cmc {lbig}

* next stage amplifying its own residue: input switches open, the switch side of its
* network at its vcm_b
ibiasn vdda ibiasn 10u
xbiasn ibiasn vcmn vcm_bn vcbn ib_otan ib_cmphn ib_cmpln ib_srcpn ib_srcnn vdda 0 bias
enx nx 0 vol='v(vcm_bn)'
xnswp outp nx nx nx lo dh lo vddd 0 input_switch
xnswn outn nx nx nx lo dh lo vddd 0 input_switch
xncmph outp outn lo nqh nqhn ib_cmphn vdda 0 comparator
xncmpl outn outp lo nql nqln ib_cmpln vdda 0 comparator
xnwires outp outn nx nx nx nx nx nx nx nx nx nx nx nx
+ lo lo lo lo lo lo lo lo nqh nql 0 stage_wires

* start in the working state, not in the dead one at low common mode
.nodeset v(outp)=0.67 v(outn)=0.67 v(inp)=0.67 v(inn)=0.67 v(gp)=0.67 v(gn)=0.67 v(cmc)=1.2

.control
set num_threads=1
* the input level follows the output common mode, at most six steps, until it moves
* by less than 0.1 mV
op
let level = (v(outp) + v(outn)) / 2
set level = \"\$&level\"
repeat 6
alter vtie dc = \$level
op
let level = (v(outp) + v(outn)) / 2
let change = abs(level - v(tie))
set level = \"\$&level\"
if change < 1e-4
break
end
end
print v(vcm) v(vcm_b) v(outp) v(outn) v(inp) v(inn) v(tie)
[loop::break_runs $data]
quit
.endc
.end"
    close $handle
}

set blackman [file join $folder ota_loop.sp]
set broken [file join $folder core_break.spice]
set sampling [file join $folder sampling_break.sp]
set data [file join $folder sampling_break.dat]
if {[catch {
    blackman_deck [file join $root benches ota_loop.sp] $blackman $root
    stage::simulate [list $blackman]
    lassign [loop::figures [file rootname $blackman].log] printed
    foreach name {phase_margin_deg cm_phase_margin_deg dc_gain_db feedback_factor sat_margin_min_mv} {
        if {![dict exists $printed $name]} { error "ota_loop.sp printed no $name" }
    }

    loop::break_core $env(SIGNOFF_NETLIST) $broken
    sampling_deck $sampling $broken $data $root
    stage::simulate [list $sampling]
    lassign [loop::figures [file rootname $sampling].log] - text
    set levels [loop::working_levels $text tie]
    lassign [loop::read_break $data] frequencies ratios
    lassign [loop::margin $frequencies $ratios] margin crossover gain
} message]} {
    puts stderr "ota_loop: $message"
    exit 1
}
dict for {name number} $printed { puts "$name = $number" }
set outcm [expr {([dict get $levels outp] + [dict get $levels outn]) / 2}]
puts [format "sampling_phase_margin_deg = %.2f" $margin]
puts [format "sampling_ugf_mhz = %.2f" [expr {$crossover / 1e6}]]
puts [format "sampling_loop_gain_db = %.2f" $gain]
puts [format "sampling_input_level_mv = %.2f" [expr {1e3 * [dict get $levels tie]}]]
puts [format "sampling_level_offset_mv = %.2f" [expr {1e3 * ([dict get $levels tie] - $outcm)}]]
