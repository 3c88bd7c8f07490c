Quoshift start-up
.include ../spice/quoshift_stage.spice
.include ../spice/quoshift_load.spice
.include ../spice/switch_drivers.spice
.include ../spice/control_cosim.spice
.include stage_harness.sp
.include stage_trim.sp
.include stage_timing.sp

* supplies ramp from zero with every node at 0 V, reset held until after it
.param ramp_start=0 tramp={trst - 2n}
vvid vid 0 0.3

.tran 100p {tfirst + (12 * 16 + 9) * tper} 0 1n uic
.save v(voutp) v(voutn) v(xdut.phi1e) v(d_x) v(d_z) v(vcm)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata startup.dat v(voutp) v(voutn) v(xdut.phi1e) v(d_x) v(d_z) v(vcm)
.endc
.end
