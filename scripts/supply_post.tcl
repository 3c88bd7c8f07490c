#!/usr/bin/env tclsh
# Supply spur from the tone run

set here [file dirname [file normalize [info script]]]
source [file join $here stage_lib.tcl]
source [file join $here stage_run.tcl]

if {![info exists env(SIGNOFF_DIR)] || ![info exists env(SIGNOFF_VDDD)]} {
    puts stderr "supply_post: run this through signoff"
    exit 2
}

if {[catch {
    # Take the residues of the conversions under the tone
    set data [stage::read_wrdata [file join $env(SIGNOFF_DIR) supply.dat]]
    set found [stage::residues $data $stage::period $env(SIGNOFF_VDDD)]
    set samples {}
    for {set k 2} {$k < 22} {incr k} {
        lappend samples [lindex [stage::conversion $found $k] 1]
    }

    # Refer the 1 MHz bin to the input (stage gain 2)
    set output [stage::bin_amplitude $samples 1]
    puts "supply: 20 residues from [format %.4f [lindex $samples 0]] V, tone at output [format %.4f [expr {1e3 * $output}]] mV"
} message]} {
    puts stderr "supply_post: $message"
    exit 1
}
puts [format "spur_mv = %.5f" [expr {1e3 * $output / 2.0}]]
