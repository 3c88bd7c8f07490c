Drift of the shift current from the trim point

* apply supplies and reference current
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0
Ibias vdda ibias 10u

Xbias ibias vcm vcm_b vcb ib_ota ib_cmph ib_cmpl ib_srcp ib_srcn vdda vss bias

* load the other bias outputs with diodes
Xdota ib_ota ib_ota vss vss sg13_lv_nmos w=4u l=4u ng=1
Xdcmph ib_cmph ib_cmph vss vss sg13_lv_nmos w=4u l=4u ng=1
Xdcmpl ib_cmpl ib_cmpl vss vss sg13_lv_nmos w=4u l=4u ng=1

* hold X mode at codes 16 and 16, outputs on a 0.67 V virtual ground
Vvg vg 0 0.67
Vamp inp vg 0
Vamn vg inn 0
Xdut inp inn vcm_b vddd vss vss vddd vss vddd vss vss vss vss vddd vss vss vss vss vddd
+ ib_srcp ib_srcn vdda vss cmrs_source

.control
* solve at the corner's own supply and temperature
op
let i_corner = i(Vamp) + i(Vamn)
let p_corner = -i(Vdda) * v(vdda)

* return to the trim point of the same process
option temp=27
alter Vdda dc=1.2
alter Vddd dc=1.2
op
let i_trim = i(Vamp) + i(Vamn)
if i_trim < 30u
  echo "ERROR: shift current at the trim point is $&i_trim A"
  quit 1
end

* sweep the supply at 27 C for the sensitivity and the tt supply ends
dc Vdda 1.14 1.26 0.01
let isum = i(Vamp) + i(Vamn)
let sens = 100 * (isum[7] - isum[5]) / (2 * isum[6])
let change_114 = 100 * (isum[0] / op2.i_trim - 1)
let change_126 = 100 * (isum[12] / op2.i_trim - 1)
let change_corner = 100 * (op1.i_corner / op2.i_trim - 1)
let i_trim_ua = 1e6 * op2.i_trim
let p_corner_uw = 1e6 * op1.p_corner
echo "shift_current_trim_ua = $&i_trim_ua"
echo "shift_change_corner_pct = $&change_corner"
echo "shift_change_1v14_27c_pct = $&change_114"
echo "shift_change_1v26_27c_pct = $&change_126"
echo "shift_sensitivity_pct_per_10mv = $&sens"
echo "bias_source_power_uw = $&p_corner_uw"
.endc

.end
