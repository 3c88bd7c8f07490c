Bias cell levels, currents and vcm_b recovery

* supplies and reference current
Vdda vdda 0 {vdd}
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

* idle dump current mismatch of the shift sources
Idump vcm_b vss 0.3u

* charge step of 1 pF x 0.25 V on vcm_b through 50 ohm
Vstep kick 0 PULSE(0.25 0 1u 100p 100p 10u 20u)
Rstep kick kickr 50
Xcstep kickr vcm_b cap_cmim w=25.82u l=25.82u m=1

.save v(vcm) v(vcm_b) v(vcb) i(Vdda) i(Vota) i(Vcmph) i(Vcmpl) i(Vsrcn) i(Vsrcp)
.option method=gear reltol=1e-4
.tran 20p 2u 0 200p

.meas tran vcm_v avg v(vcm) from=0.9u to=1u
.meas tran vcm_b_v avg v(vcm_b) from=0.9u to=1u
.meas tran vcb_v avg v(vcb) from=0.9u to=1u
.meas tran ivdda avg i(Vdda) from=0.9u to=1u
.meas tran iota avg i(Vota) from=0.9u to=1u
.meas tran icmph avg i(Vcmph) from=0.9u to=1u
.meas tran icmpl avg i(Vcmpl) from=0.9u to=1u
.meas tran isrcn avg i(Vsrcn) from=0.9u to=1u
.meas tran isrcp avg i(Vsrcp) from=0.9u to=1u
.meas tran vcmb_min min v(vcm_b) from=1u to=1.2u
.meas tran vcmb_t1 find v(vcm_b) at=1.0016u
.meas tran vcmb_t2 find v(vcm_b) at=1.05u
.meas tran vcmb_t3 find v(vcm_b) at=1.2u
.meas tran vcmb_t4 find v(vcm_b) at=1.5u

* figures
.meas tran vcm_mv param='vcm_v*1000'
.meas tran vcm_b_mv param='vcm_b_v*1000'
.meas tran vcb_mv param='vcb_v*1000'
.meas tran ib_ota_ua param='iota*1e6'
.meas tran ib_cmph_ua param='icmph*1e6'
.meas tran ib_cmpl_ua param='icmpl*1e6'
.meas tran ib_srcn_ua param='isrcn*1e6'
.meas tran ib_srcp_ua param='isrcp*1e6'
.meas tran power_uw param='-ivdda*vdd*1e6'
.meas tran vcm_b_dip_mv param='(vcm_b_v-vcmb_min)*1000'
.meas tran vcm_b_error_1p6ns_mv param='(vcm_b_v-vcmb_t1)*1000'
.meas tran vcm_b_error_50ns_mv param='(vcm_b_v-vcmb_t2)*1000'
.meas tran vcm_b_error_200ns_mv param='(vcm_b_v-vcmb_t3)*1000'
.meas tran vcm_b_error_500ns_mv param='(vcm_b_v-vcmb_t4)*1000'

.end
