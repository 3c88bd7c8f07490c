Quoshift alternating inputs
.include ../spice/quoshift_stage.spice
.include ../spice/quoshift_load.spice
.include ../spice/switch_drivers.spice
.include ../spice/control_cosim.spice
.include stage_harness.sp
.include stage_trim.sp
.include stage_timing.sp

* supplies ramp from zero with every node at 0 V, reset held until after it
.param ramp_start=0 tramp={trst - 2n}

* +0.30 V in the init conversion and conversion 1, then -0.30 V and +0.30 V in
* turn, each set two periods after the sampling instant of the one before
vvid vid 0 pulse(0.3 -0.3 {tfirst + 25 * tper} 100p 100p {16 * tper - 100p} {32 * tper})

.tran 100p {tfirst + (13 * 16 + 9) * tper} 0 1n uic
.save v(voutp) v(voutn) v(xdut.phi1e) v(d_x) v(d_z) v(vcm)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata alternate.dat v(voutp) v(voutn) v(xdut.phi1e) v(d_x) v(d_z) v(vcm)
.endc
.end
