Quoshift power
.include ../spice/quoshift_stage.spice
.include ../spice/quoshift_load.spice
.include ../spice/switch_drivers.spice
.include ../build/netlist/control_gates.spice
.include stage_harness.sp
.include stage_trim.sp
.include stage_timing.sp

* inputs through X, Y, Z and Y, one a conversion
vvid vid 0 pwl(0 0
+ {tfirst + 9 * tper} 0 {tfirst + 9 * tper + 100p} 0.3
+ {tfirst + 25 * tper} 0.3 {tfirst + 25 * tper + 100p} -0.05
+ {tfirst + 41 * tper} -0.05 {tfirst + 41 * tper + 100p} -0.3
+ {tfirst + 57 * tper} -0.3 {tfirst + 57 * tper + 100p} 0.05
+ {tfirst + 73 * tper} 0.05 {tfirst + 73 * tper + 100p} 0.3
+ {tfirst + 89 * tper} 0.3 {tfirst + 89 * tper + 100p} -0.05)

* average over conversions 2 to 5 (Y, Z, Y and X at 20 MS/s), after two unmeasured ones
.tran 100p {tfirst + 6 * 16 * tper} 0 1n uic
.save i(vvdda) i(vvddd) i(vvddl)
.meas tran supply_analog avg i(vvdda) from={tfirst + 2 * 16 * tper} to={tfirst + 6 * 16 * tper}
.meas tran supply_drivers avg i(vvddd) from={tfirst + 2 * 16 * tper} to={tfirst + 6 * 16 * tper}
.meas tran supply_logic avg i(vvddl) from={tfirst + 2 * 16 * tper} to={tfirst + 6 * 16 * tper}
.meas tran analog_mw param='-1e3 * vdd * supply_analog'
.meas tran drivers_mw param='-1e3 * vddd * supply_drivers'
.meas tran logic_mw param='-1e3 * vddd * supply_logic'
.meas tran total_mw param='analog_mw + drivers_mw + logic_mw'
.end
