Bias cell start-up, levels, load steps and power

* ramp supply, ibias on from the start
Vdda vdda 0 PWL(0 0 5n {vdd})
Vss vss 0 0
Ibias vdda ibias 10u

Xdut ibias vcm vcm_b vcb ib_ota ib_cmph ib_cmpl ib_srcp ib_srcn vdda vss bias

* consumer diodes behind 0 V ammeters
Vota ib_ota dota 0
Xdota dota dota vss vss sg13_lv_nmos w=4u l=4u ng=1
Vcmph ib_cmph dcmph 0
Xdcmph dcmph dcmph vss vss sg13_lv_nmos w=4u l=4u ng=1
Vcmpl ib_cmpl dcmpl 0
Xdcmpl dcmpl dcmpl vss vss sg13_lv_nmos w=4u l=4u ng=1
Vsrcn ib_srcn dsrcn 0
Xdsrcn dsrcn dsrcn vss vss sg13_lv_nmos w=3u l=2u ng=1
Vsrcp dsrcp ib_srcp 0
Xdsrcp dsrcp dsrcp vdda vdda sg13_lv_pmos w=8u l=2u ng=1

* dump imbalance on vcm_b: +1 uA from 400 ns, -1 uA from 500 ns
Idump vdda vcm_b PWL(0 0 400n 0 400.1n 1u 500n 1u 500.1n -1u 600n -1u 600.1n 0)

* C2 sampling charge: 1 pF x 0.25 V through 50 ohm, down at 650 ns, up at 750 ns
Vstep kick 0 PWL(0 0.25 650n 0.25 650.1n 0 750n 0 750.1n 0.25)
Rstep kick kickr 50
Xcstep kickr vcm_b cap_cmim w=25.82u l=25.82u m=1

* 100 fF moved between vcm and 0.9 V every 50 ns from 800 ns
V09 v09 0 0.9
Vona ona 0 PWL(0 0 800n 0 800.1n {vdd} 823.9n {vdd} 824n 0 850n 0 850.1n {vdd} 873.9n {vdd} 874n 0 900n 0 900.1n {vdd} 923.9n {vdd} 924n 0 950n 0 950.1n {vdd} 973.9n {vdd} 974n 0 1000n 0 1000.1n {vdd} 1023.9n {vdd} 1024n 0 1050n 0 1050.1n {vdd} 1073.9n {vdd} 1074n 0)
Vonan onan 0 PWL(0 {vdd} 800n {vdd} 800.1n 0 823.9n 0 824n {vdd} 850n {vdd} 850.1n 0 873.9n 0 874n {vdd} 900n {vdd} 900.1n 0 923.9n 0 924n {vdd} 950n {vdd} 950.1n 0 973.9n 0 974n {vdd} 1000n {vdd} 1000.1n 0 1023.9n 0 1024n {vdd} 1050n {vdd} 1050.1n 0 1073.9n 0 1074n {vdd})
Vonb onb 0 PWL(0 0 825n 0 825.1n {vdd} 848.9n {vdd} 849n 0 875n 0 875.1n {vdd} 898.9n {vdd} 899n 0 925n 0 925.1n {vdd} 948.9n {vdd} 949n 0 975n 0 975.1n {vdd} 998.9n {vdd} 999n 0 1025n 0 1025.1n {vdd} 1048.9n {vdd} 1049n 0 1075n 0 1075.1n {vdd} 1098.9n {vdd} 1099n 0)
Vonbn onbn 0 PWL(0 {vdd} 825n {vdd} 825.1n 0 848.9n 0 849n {vdd} 875n {vdd} 875.1n 0 898.9n 0 899n {vdd} 925n {vdd} 925.1n 0 948.9n 0 949n {vdd} 975n {vdd} 975.1n 0 998.9n 0 999n {vdd} 1025n {vdd} 1025.1n 0 1048.9n 0 1049n {vdd} 1075n {vdd} 1075.1n 0 1098.9n 0 1099n {vdd})
Xsan vcm ona swc vss sg13_lv_nmos w=2u l=0.13u ng=1
Xsap vcm onan swc vdda sg13_lv_pmos w=4u l=0.13u ng=1
Xsbn v09 onb swc vss sg13_lv_nmos w=2u l=0.13u ng=1
Xsbp v09 onbn swc vdda sg13_lv_pmos w=4u l=0.13u ng=1
Xcsw swc vss cap_cmim w=8.16u l=8.16u m=1

* boost draw on vcb from 1100 ns: 0.2 pC every 12.5 ns plus 4 uA, 20 uA on average
Ipulse vcb vss PULSE(0 1m 1100n 50p 50p 150p 12.5n)
Ivcbdc vcb vss PWL(0 0 1100n 0 1100.1n 4u)

.save v(vdda) v(vcm) v(vcm_b) v(vcb) i(Vdda) i(Vota) i(Vcmph) i(Vcmpl) i(Vsrcn) i(Vsrcp)
.option method=gear reltol=1e-4
.tran 10p 1400n 0 20p uic

.control
run

* quiet levels and power
meas tran vcm_v avg v(vcm) from=300n to=400n
meas tran vcm_b_v avg v(vcm_b) from=300n to=400n
meas tran vcb_v avg v(vcb) from=300n to=400n
meas tran ivdda avg i(Vdda) from=300n to=400n
meas tran iota avg i(Vota) from=300n to=400n
meas tran icmph avg i(Vcmph) from=300n to=400n
meas tran icmpl avg i(Vcmpl) from=300n to=400n
meas tran isrcn avg i(Vsrcn) from=300n to=400n
meas tran isrcp avg i(Vsrcp) from=300n to=400n

* settling from zero: last time each level is more than 2 mV off
let early = time le 400n
let off_vcm = (abs(v(vcm) - vcm_v) gt 2m) * early
let off_vcmb = (abs(v(vcm_b) - vcm_b_v) gt 2m) * early
let off_vcb = (abs(v(vcb) - vcb_v) gt 2m) * early
let settle_vcm = vecmax(time * off_vcm)
let settle_vcmb = vecmax(time * off_vcmb)
let settle_vcb = vecmax(time * off_vcb)
let bias_settle_ns = 1e9 * settle_vcm
if settle_vcmb > bias_settle_ns / 1e9
  let bias_settle_ns = 1e9 * settle_vcmb
end
if settle_vcb > bias_settle_ns / 1e9
  let bias_settle_ns = 1e9 * settle_vcb
end

* dump imbalance
meas tran vcmb_source avg v(vcm_b) from=480n to=500n
meas tran vcmb_sink avg v(vcm_b) from=580n to=600n
let vcmb_dump_mv = 1000 * max(abs(vcmb_source - vcm_b_v), abs(vcmb_sink - vcm_b_v))

* charge steps on vcm_b: last time more than 1 mV off
meas tran vcmb_before avg v(vcm_b) from=640n to=650n
meas tran vcmb_dip min v(vcm_b) from=650n to=700n
let after_down = (time gt 650n) * (time lt 745n)
let off_down = (abs(v(vcm_b) - vcmb_before) gt 1m) * after_down
let vcmb_recovery_ns = 1e9 * (vecmax(time * off_down) - 650n)
meas tran vcmb_before_up avg v(vcm_b) from=740n to=750n
let after_up = (time gt 750n) * (time lt 800n)
let off_up = (abs(v(vcm_b) - vcmb_before_up) gt 1m) * after_up
let vcmb_recovery_up_ns = 1e9 * (vecmax(time * off_up) - 750n)
let vcmb_dip_mv = 1000 * (vcmb_before - vcmb_dip)

* switched load on vcm, last two periods
meas tran vcm_max max v(vcm) from=1000n to=1100n
meas tran vcm_min min v(vcm) from=1000n to=1100n
meas tran vcm_end find v(vcm) at=1073n
let vcm_ripple_mv = 1000 * (vcm_max - vcm_min)
let vcm_sampled_mv = 1000 * abs(vcm_end - vcm_v)

* boost draw on vcb, last pulse at 1387.5 ns
meas tran vcb_before find v(vcb) at=1387.45n
meas tran vcb_low min v(vcb) from=1387.5n to=1399.9n
let after_pulse = (time gt 1387.5n) * (time lt 1399.9n)
let off_pulse = (abs(v(vcb) - vcb_before) gt 1m) * after_pulse
let vcb_recovery_ns = 1e9 * (vecmax(time * off_pulse) - 1387.5n)
let vcb_droop_mv = 1000 * (vcb_before - vcb_low)
let vcb_load_shift_mv = 1000 * (vcb_before - vcb_v)

* report
let vcm_mv = 1000 * vcm_v
let vcm_b_mv = 1000 * vcm_b_v
let vcb_mv = 1000 * vcb_v
let ib_ota_ua = 1e6 * iota
let ib_cmph_ua = 1e6 * icmph
let ib_cmpl_ua = 1e6 * icmpl
let ib_srcn_ua = 1e6 * isrcn
let ib_srcp_ua = 1e6 * isrcp
let bias_power_uw = -1e6 * ivdda * vecmax(v(vdda))
echo "vcm_mv = $&vcm_mv"
echo "vcm_b_mv = $&vcm_b_mv"
echo "vcb_mv = $&vcb_mv"
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_cmph_ua = $&ib_cmph_ua"
echo "ib_cmpl_ua = $&ib_cmpl_ua"
echo "ib_srcn_ua = $&ib_srcn_ua"
echo "ib_srcp_ua = $&ib_srcp_ua"
echo "bias_power_uw = $&bias_power_uw"
echo "bias_settle_ns = $&bias_settle_ns"
echo "vcmb_dump_mv = $&vcmb_dump_mv"
echo "vcmb_dip_mv = $&vcmb_dip_mv"
* a line still off at the end of its window has not recovered: print no figure
if vcmb_recovery_ns lt 94.9
  echo "vcmb_recovery_ns = $&vcmb_recovery_ns"
else
  echo "bias: vcmb_recovery not within 1 mV by the end of its 94 ns window"
end
* a line still off at the end of its window has not recovered: print no figure
if vcmb_recovery_up_ns lt 49.9
  echo "vcmb_recovery_up_ns = $&vcmb_recovery_up_ns"
else
  echo "bias: vcmb_recovery_up not within 1 mV by the end of its 49 ns window"
end
echo "vcm_ripple_mv = $&vcm_ripple_mv"
echo "vcm_sampled_mv = $&vcm_sampled_mv"
echo "vcb_droop_mv = $&vcb_droop_mv"
* a line still off at the end of its window has not recovered: print no figure
if vcb_recovery_ns lt 12.3
  echo "vcb_recovery_ns = $&vcb_recovery_ns"
else
  echo "bias: vcb_recovery not within 1 mV by the end of its 12 ns window"
end
echo "vcb_load_shift_mv = $&vcb_load_shift_mv"
.endc

.end
