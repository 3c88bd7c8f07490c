Shift charge of the CMRS source over the window

* supplies and reference current
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0
Ibias vdda ibias 10u

Xbias ibias vcm vcm_b vcb ib_ota ib_cmph ib_cmpl ib_srcp ib_srcn vdda vss bias

* virtual grounds: bench sources behind 0 V ammeters (current out of the source is positive)
Vvg vg 0 PWL(0 0.70 700n 0.70 700.1n 0.65 780n 0.65 780.1n 0.70 840n 0.70 840.1n 0.75
+ 880n 0.75 880.1n 0.60 980n 0.60 980.1n 0.78)
Vamp inp vg 0
Vamn vg inn 0

Xdut inp inn vcm_b shx shx_n shz shz_n shd shd_n tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 ib_srcp ib_srcn vdda vss cmrs_source

* window phases, 6.25 ns with 100 ps edges: X at 100 ns, Z at 200 ns, X at 350 ns (code 0),
* X at 500 ns (code 31), Z at 600 ns (code 31), X held from 700 ns to 880 ns for the output
* sweep, then X at 920 ns and 1020 ns (code 16) with the outputs held at 0.60 V and 0.78 V
Vshx shx_s 0 PWL(0 0 100n 0 100.1n {vddd} 106.25n {vddd} 106.35n 0 350n 0 350.1n {vddd} 356.25n {vddd} 356.35n 0
+ 500n 0 500.1n {vddd} 506.25n {vddd} 506.35n 0 700n 0 700.1n {vddd} 880n {vddd} 880.1n 0
+ 920n 0 920.1n {vddd} 926.25n {vddd} 926.35n 0 1020n 0 1020.1n {vddd} 1026.25n {vddd} 1026.35n 0)
Vshz shz_s 0 PWL(0 0 200n 0 200.1n {vddd} 206.25n {vddd} 206.35n 0 600n 0 600.1n {vddd} 606.25n {vddd} 606.35n 0)
Bshd shd_s 0 V = {vddd} - v(shx_s) - v(shz_s)
Bshx_n shx_ns 0 V = {vddd} - v(shx_s)
Bshz_n shz_ns 0 V = {vddd} - v(shz_s)
Bshd_n shd_ns 0 V = v(shx_s) + v(shz_s)
Rshx shx_s shx 50
Rshz shz_s shz 50
Rshd shd_s shd 50
Rshx_n shx_ns shx_n 50
Rshz_n shz_ns shz_n 50
Rshd_n shd_ns shd_n 50

* trim codes: 16 until 250 ns, 0 until 400 ns, 31 until 890 ns, 16 after, equal on both DACs
Vt4 t4 0 PWL(0 {vddd} 250n {vddd} 250.1n 0 400n 0 400.1n {vddd})
Vtl tl 0 PWL(0 0 400n 0 400.1n {vddd} 890n {vddd} 890.1n 0)
Rtp4 t4 tp4 50
Rtn4 t4 tn4 50
Rtp3 tl tp3 50
Rtp2 tl tp2 50
Rtp1 tl tp1 50
Rtp0 tl tp0 50
Rtn3 tl tn3 50
Rtn2 tl tn2 50
Rtn1 tl tn1 50
Rtn0 tl tn0 50

.save i(Vamp) i(Vamn) v(vcm_b)
.option method=gear reltol=1e-4
.tran 10p 1060n 0 100p

* charge on each output from 1 ns before to 3 ns after each window
.meas tran qxp integ i(Vamp) from=99n to=109.25n
.meas tran qxn integ i(Vamn) from=99n to=109.25n
.meas tran qzp integ i(Vamp) from=199n to=209.25n
.meas tran qzn integ i(Vamn) from=199n to=209.25n
.meas tran qxp0 integ i(Vamp) from=349n to=359.25n
.meas tran qxn0 integ i(Vamn) from=349n to=359.25n
.meas tran qxp31 integ i(Vamp) from=499n to=509.25n
.meas tran qxn31 integ i(Vamn) from=499n to=509.25n
.meas tran qxp060 integ i(Vamp) from=919n to=929.25n
.meas tran qxn060 integ i(Vamn) from=919n to=929.25n
.meas tran qxp078 integ i(Vamp) from=1019n to=1029.25n
.meas tran qxn078 integ i(Vamn) from=1019n to=1029.25n

* steady current at 0.65 V, 0.70 V and 0.75 V on both outputs (X mode)
.meas tran ip065 avg i(Vamp) from=760n to=780n
.meas tran in065 avg i(Vamn) from=760n to=780n
.meas tran ip070 avg i(Vamp) from=820n to=840n
.meas tran in070 avg i(Vamn) from=820n to=840n
.meas tran ip075 avg i(Vamp) from=860n to=880n
.meas tran in075 avg i(Vamn) from=860n to=880n

* figures: shift on Ceq = 500 fF; Z mode reverses both currents
.meas tran shift_x_mv param='(qxp + qxn) / 2 / 500f * 1000'
.meas tran shift_z_mv param='-(qzp + qzn) / 2 / 500f * 1000'
.meas tran shift_xp_mv param='qxp / 500f * 1000'
.meas tran shift_xn_mv param='qxn / 500f * 1000'
.meas tran shift_code0_mv param='(qxp0 + qxn0) / 2 / 500f * 1000'
.meas tran shift_code31_mv param='(qxp31 + qxn31) / 2 / 500f * 1000'
.meas tran shift_step_mv param='(shift_code31_mv - shift_code0_mv) / 31'
.meas tran trim_range_pct param='(shift_code31_mv - shift_code0_mv) / shift_x_mv * 100'
.meas tran level_p_pct_per_100mv param='(qxp078 - qxp060) / qxp / 1.8 * 100'
.meas tran level_n_pct_per_100mv param='(qxn078 - qxn060) / qxn / 1.8 * 100'
.meas tran level_sum_pct_per_100mv param='(qxp078 + qxn078 - qxp060 - qxn060) / (qxp + qxn) / 1.8 * 100'
.meas tran pn_mismatch_pct param='(qxp - qxn) / ((qxp + qxn) / 2) * 100'
.meas tran current_p_ua param='ip070 * 1e6'
.meas tran current_n_ua param='in070 * 1e6'
.meas tran rout_p_change_pct param='max(abs(ip075 - ip070), abs(ip065 - ip070)) / ip070 * 100'
.meas tran rout_n_change_pct param='max(abs(in075 - in070), abs(in065 - in070)) / in070 * 100'

.end
