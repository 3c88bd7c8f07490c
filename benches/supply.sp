Quoshift supply tone
.include ../spice/quoshift_stage.spice
.include ../spice/quoshift_load.spice
.include ../spice/switch_drivers.spice
.include ../spice/control_cosim.spice
.include stage_harness.sp
.include stage_timing.sp

* 20 mVpp at 1 MHz on vdda from conversion 2, one period over 20 conversions
.param tone=10m tone_start={tfirst + 2 * 16 * tper}
vvid vid 0 0.3

.tran 100p {tfirst + (22 * 16 + 9) * tper} uic
.save v(voutp) v(voutn) v(xdut.phi1e) v(d_x) v(d_z)
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata supply.dat v(voutp) v(voutn) v(xdut.phi1e) v(d_x) v(d_z)
.endc
.end
