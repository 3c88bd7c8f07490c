Shift source and bias from power-up

* ramp the supplies from 0 V in 5 ns, reference current on from the start
Vdda vdda 0 PWL(0 0 5n {vdd})
Vddd vddd 0 PWL(0 0 5n {vddd})
Vss vss 0 0
Ibias vdda ibias 10u

Xbias ibias vcm vcm_b vcb ib_ota ib_cmph ib_cmpl ib_srcp ib_srcn vdda vss bias

* load the other bias outputs with diodes
Xdota ib_ota ib_ota vss vss sg13_lv_nmos w=4u l=4u ng=1
Xdcmph ib_cmph ib_cmph vss vss sg13_lv_nmos w=4u l=4u ng=1
Xdcmpl ib_cmpl ib_cmpl vss vss sg13_lv_nmos w=4u l=4u ng=1

* hold the outputs on a virtual ground behind 0 V ammeters (current out of the source is positive)
Vvg vg 0 0.67
Vamp inp vg 0
Vamn vg inn 0

Xdut inp inn vcm_b shx shx_n shz shz_n shd shd_n vss vss vss vss tp4 vss vss vss vss tn4
+ ib_srcp ib_srcn vdda vss cmrs_source

* set trim codes 16 and 16
Rtp4 vddd tp4 50
Rtn4 vddd tn4 50

* open a 6.25 ns window every 50 ns from 225 ns, X in even conversions and Z in odd ones
Vx wx 0 PULSE(0 1 225n 100p 100p 6.15n 100n)
Vz wz 0 PULSE(0 1 275n 100p 100p 6.15n 100n)
Bshx shx_s 0 V = v(vddd) * v(wx)
Bshz shz_s 0 V = v(vddd) * v(wz)
Bshd shd_s 0 V = v(vddd) * (1 - v(wx) - v(wz))
Bshx_n shx_ns 0 V = v(vddd) * (1 - v(wx))
Bshz_n shz_ns 0 V = v(vddd) * (1 - v(wz))
Bshd_n shd_ns 0 V = v(vddd) * (v(wx) + v(wz))
Rshx shx_s shx 50
Rshz shz_s shz 50
Rshd shd_s shd 50
Rshx_n shx_ns shx_n 50
Rshz_n shz_ns shz_n 50
Rshd_n shd_ns shd_n 50

.save i(Vamp) i(Vamn) v(vcm) v(vcm_b) v(vcb)
.option method=gear reltol=1e-4
.tran 10p 840n 0 100p uic

.control
run

* integrate the shift charge of every window, 1 ns before to 3 ns after it
let isum = i(Vamp) + i(Vamn)
let q = vector(12)
let k = 0
while k < 12
  let t0 = 224n + 50n * k
  let t1 = t0 + 10.25n
  let inwin = (time ge t0) * (time le t1)
  let g = isum * inwin
  let q[k] = integ(g)[length(time) - 1]
  let k = k + 1
end

* compare with the settled charges of conversions 10 (X) and 11 (Z)
let q_x = q[10]
let q_z = q[11]
if q_x le 0
  echo "ERROR: settled X window carries no charge"
  quit 1
end
if q_z ge 0
  echo "ERROR: settled Z window carries no charge"
  quit 1
end
let err1 = 100 * (q[0] / q_x - 1)
let err2 = 100 * (q[1] / q_z - 1)
let err3 = 100 * (q[2] / q_x - 1)
let err_max = max(abs(err1), max(abs(err2), abs(err3)))
let q_x_fc = 1e15 * q_x
let q_z_fc = 1e15 * q_z
echo "q_settled_x_fc = $&q_x_fc"
echo "q_settled_z_fc = $&q_z_fc"
echo "q_error_1_pct = $&err1"
echo "q_error_2_pct = $&err2"
echo "q_error_3_pct = $&err3"
echo "q_error_max_pct = $&err_max"

* check the levels from 130 ns to the first window against their final values
meas tran vcm_end avg v(vcm) from=790n to=820n
meas tran vcm_b_end avg v(vcm_b) from=790n to=820n
meas tran vcb_end avg v(vcb) from=790n to=820n
let late = time ge 130n
let early = time le 220n
let dev_vcm = vecmax(abs(v(vcm) - vcm_end) * late * early)
let dev_vcm_b = vecmax(abs(v(vcm_b) - vcm_b_end) * late * early)
let dev_vcb = vecmax(abs(v(vcb) - vcb_end) * late * early)
let vcm_mv = 1000 * vcm_end
let vcm_b_mv = 1000 * vcm_b_end
let vcb_mv = 1000 * vcb_end
let vcm_dev_mv = 1000 * dev_vcm
let vcm_b_dev_mv = 1000 * dev_vcm_b
let vcb_dev_mv = 1000 * dev_vcb
echo "vcm_mv = $&vcm_mv"
echo "vcm_b_mv = $&vcm_b_mv"
echo "vcb_mv = $&vcb_mv"
echo "vcm_dev_after_130ns_mv = $&vcm_dev_mv"
echo "vcm_b_dev_after_130ns_mv = $&vcm_b_dev_mv"
echo "vcb_dev_after_130ns_mv = $&vcb_dev_mv"
.endc

.end
