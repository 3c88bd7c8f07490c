# Noise integration cases

source [file join $root scripts noise_lib.tcl]

# A flat current density from 1 kHz to 100 GHz
proc flat_spectrum {density} {
    set frequencies {}
    set densities {}
    for {set n 0} {$n <= 160} {incr n} {
        lappend frequencies [expr {1e3 * 10 ** ($n / 20.0)}]
        lappend densities $density
    }
    return [list $frequencies $densities]
}

check window_white_source_known_answer {
    # 40 uS at 125 C and gamma 2/3 over 6.25 ns on 250 fF gives 171 uV (Eq. 3.31)
    set density [noise::white_current 40e-6 125 [expr {2.0 / 3}]]
    lassign [flat_spectrum $density] frequencies densities
    set rms [expr {sqrt([noise::window_variance $frequencies $densities 6.25e-9 250e-15])}]
    near $rms 171.2e-6 2e-6
}

check window_scales_with_length {
    set density [noise::white_current 40e-6 125 [expr {2.0 / 3}]]
    lassign [flat_spectrum $density] frequencies densities
    set short [noise::window_variance $frequencies $densities 6.25e-9 250e-15]
    set long [noise::window_variance $frequencies $densities 12.5e-9 250e-15]
    near [expr {$long / $short}] 2.0 0.02
}

check integrate_flat_band {
    near [noise::integrate {0 1e6 2e6} {1e-12 1e-12 1e-12}] 2e-6 1e-15
}

check density_file_garbled_fails {
    waveform $scratch/spectrum.dat " frequency onoise_spectrum\n 1e3 1e-9\n 2e3 x\n"
    fails {noise::read_density $scratch/spectrum.dat} "*garbled*"
    fails {noise::read_density $scratch/nothing.dat} "no spectrum file*"
}

check window_flicker_known_answer {
    # K/f from 1 Hz: K T^2 (ln(1/(pi T)) + 3/2 - Euler's constant - ln 2), 106.0 uV on 250 fF
    set frequencies {}
    set densities {}
    for {set n 0} {$n <= 220} {incr n} {
        set f [expr {10 ** ($n / 20.0)}]
        lappend frequencies $f
        lappend densities [expr {1e-18 / $f}]
    }
    set rms [expr {sqrt([noise::window_variance $frequencies $densities 6.25e-9 250e-15])}]
    near $rms 106.0e-6 2e-6
}

check outputs_near_vcm_pass {
    noise::check_outputs "v(vcm) = 6.7e-01\nv(outp) = 6.9e-01\nv(outn) = 6.6e-01\n" {outp outn} 0.05
}

check outputs_off_vcm_fail {
    # either output, above or below vcm
    fails {noise::check_outputs "v(vcm) = 6.7e-01\nv(outp) = 2.0e-01\nv(outn) = 6.7e-01\n" {outp outn} 0.05} "*outp is 0.2000 V*"
    fails {noise::check_outputs "v(vcm) = 6.7e-01\nv(outp) = 6.7e-01\nv(outn) = 7.3e-01\n" {outp outn} 0.05} "*outn is 0.7300 V, +60.0 mV*"
}

check outputs_missing_or_garbled_fail {
    fails {noise::check_outputs "v(outp) = 6.7e-01\n" {outp} 0.05} "no operating point of vcm*"
    fails {noise::check_outputs "v(vcm) = 6.7e-01\nv(outp) = nan\n" {outp} 0.05} "no operating point of outp*"
}

check final_state_takes_last_row {
    waveform $scratch/state.dat " time v(outp) xdut.xota.xn vvdda#branch\n 0 0.1 0.2 -1e-3\n 1e-6 0.69 0.81 -2e-3\n"
    set state [noise::final_state [stage::read_wrdata $scratch/state.dat]]
    if {$state ne {v(outp)=0.69 v(xdut.xota.xn)=0.81}} {
        error "got $state"
    }
}

check final_state_missing_or_garbled_fails {
    fails {noise::final_state [stage::read_wrdata $scratch/nostate.dat]} "no waveform file*"
    waveform $scratch/cut.dat " time v(outp) v(outn)\n 0 0.1 0.2\n 1e-6 0.69\n"
    fails {noise::final_state [stage::read_wrdata $scratch/cut.dat]} "*values for*"
    waveform $scratch/nan.dat " time v(outp)\n 0 0.1\n 1e-6 nan\n"
    fails {noise::final_state [stage::read_wrdata $scratch/nan.dat]} "*no number"
    fails {noise::final_state [dict create time {0 1} vvdda#branch {0 1}]} "no node voltage*"
}

check window_white_source_doubled_known_answer {
    # twice the current at the same overdrive (80 uS) on twice the capacitance (500 fF) gives 171 uV / sqrt(2)
    set density [noise::white_current 80e-6 125 [expr {2.0 / 3}]]
    lassign [flat_spectrum $density] frequencies densities
    set rms [expr {sqrt([noise::window_variance $frequencies $densities 6.25e-9 500e-15])}]
    near $rms 121.1e-6 1.5e-6
}
