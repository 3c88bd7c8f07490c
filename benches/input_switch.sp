* Input switch testbench

.option method=gear reltol=1e-4

* Supplies
vddd vddd 0 {vddd}
vcm vcms 0 {0.7 + 0}
rcm vcms vcm 100

* phi1 for 7 of 16 periods, from kit cells
vphase drive 0 pulse(0 {vddd} 2n 50p 50p 21.825n 50n)
xphi1 phi1 drive vddd 0 sg13g2_buf_2
xphi1n phi1_n drive vddd 0 sg13g2_inv_2

* Full-scale steps while phi1 is low, through 50 ohm
vsig sig 0 pwl(0 0.45 35n 0.45 35.1n 0.95 85n 0.95 85.1n 0.45)
rsig sig vin 50

* Signal plates of C1 and C2, far plate of Ck
xdut vin a1 a2 kf phi1 phi1_n bst vddd 0 input_switch
xc1 vcm a1 cap_cmim w=12.9u l=12.9u m=4
xc2 vcm a2 cap_cmim w=12.9u l=12.9u m=4
xck kf vcm cap_cmim w=4.5u l=4.5u m=1

* On-resistance: 20 uA through each switch while vin ramps over its range
vramp rsig 0 pwl(0 0.45 152n 0.45 172n 0.95)
rramp rsig rvin 50
xron rvin ra1 ra2 rkf phi1 phi1_n rbst vddd 0 input_switch
ia1 0 ra1 20u
ikf 0 rkf 20u

* Full-scale 10 MHz sine through 50 ohm, crossing 0.7 V at the sampling instants near 73.9 ns and 123.9 ns
vsine sine 0 sin(0.7 0.25 10meg 0 0 93.96)
rsine sine svin 50
xsin svin sa1 sa2 skf phi1 phi1_n sbst vddd 0 input_switch
xsc1 vcm sa1 cap_cmim w=12.9u l=12.9u m=4
xsc2 vcm sa2 cap_cmim w=12.9u l=12.9u m=4
xsck skf vcm cap_cmim w=4.5u l=4.5u m=1

.save v(vddd) v(drive) v(phi1) v(phi1_n) v(sig) v(vin) v(a1) v(a2) v(kf) v(bst) v(rvin) v(ra1) v(rkf) v(rbst)
+ v(xdut.top) v(xdut.bottom) v(xdut.gate) v(xdut.stack) v(xdut.early) v(xdut.late) v(sine) v(sa1) v(sa2)

.control
tran 2p 175n 0 10p
let half = 0.5 * v(vddd)[0]
* Take the error just before the phase drivers start to switch off
meas tran t_fall2 when v(drive)=$&half fall=2
meas tran t_fall3 when v(drive)=$&half fall=3
let t2 = t_fall2
let t3 = t_fall3
let err_a1 = v(a1) - v(sig)
let err_a2 = v(a2) - v(sig)
let err_kf = v(kf) - v(sig)
let boost = v(bst) - v(vin)
meas tran err_rise_a1 find err_a1 at=$&t2
meas tran err_rise_a2 find err_a2 at=$&t2
meas tran err_fall_a1 find err_a1 at=$&t3
meas tran err_fall_a2 find err_a2 at=$&t3
meas tran err_rise_kf find err_kf at=$&t2
let input_switch_track_error_mv = 1e3 * max(max(abs(err_rise_a1), abs(err_rise_a2)), max(abs(err_fall_a1), abs(err_fall_a2)))
let input_switch_kf_error_mv = 1e3 * abs(err_rise_kf)
meas tran bst_over_vin find boost at=$&t2

* Lag behind a full-scale 10 MHz sine at its steepest, rising and falling
let err_sine_a1 = v(sa1) - v(sine)
let err_sine_a2 = v(sa2) - v(sine)
meas tran sine_rise_a1 find err_sine_a1 at=$&t2
meas tran sine_fall_a1 find err_sine_a1 at=$&t3
meas tran sine_rise_a2 find err_sine_a2 at=$&t2
meas tran sine_fall_a2 find err_sine_a2 at=$&t3
let input_switch_sine_error_mv = 1e3 * max(max(abs(sine_rise_a1), abs(sine_fall_a1)), max(abs(sine_rise_a2), abs(sine_fall_a2)))

* On-resistance over the input range
let ron_a1_wave = (v(ra1) - v(rvin)) / 20u
let ron_kf_wave = (v(rkf) - v(rvin)) / 20u
meas tran ron_a1 max ron_a1_wave from=152.5n to=171.5n
meas tran ron_a1_min min ron_a1_wave from=152.5n to=171.5n
meas tran ron_kf max ron_kf_wave from=152.5n to=171.5n

* Largest voltage across gate, drain and source of any device
let vin = v(vin)
let a1 = v(a1)
let a2 = v(a2)
let kf = v(kf)
let bst = v(bst)
let top = v(xdut.top)
let bottom = v(xdut.bottom)
let gate = v(xdut.gate)
let stack = v(xdut.stack)
let early = v(xdut.early)
let late = v(xdut.late)
let phi = v(phi1)
let phin = v(phi1_n)
let vdd = v(vddd)
let input_switch_stress_v = 0
foreach pair early-phin early early-vdd late-early late late-vdd bottom-late bottom bst-top bst-vdd vdd-top bst-bottom bst-vin vin-bottom gate-top gate-bst phi-bottom phi-gate gate-bottom gate-vdd phi-vdd vdd-stack vdd-bst bst-stack phin-stack stack bst-a1 bst-a2 bst-kf a1-vin a2-vin kf-vin
  let pair_max = vecmax(abs($pair))
  if pair_max > input_switch_stress_v
    let input_switch_stress_v = pair_max
  end
end
let input_switch_junction_v = vecmax(bst)

echo "input_switch_track_error_mv = $&input_switch_track_error_mv"
echo "input_switch_kf_error_mv = $&input_switch_kf_error_mv"
echo "input_switch_sine_error_mv = $&input_switch_sine_error_mv"
echo "input_switch_boost_v = $&bst_over_vin"
echo "input_switch_ron_max_ohm = $&ron_a1"
echo "input_switch_ron_min_ohm = $&ron_a1_min"
echo "input_switch_ron_kf_ohm = $&ron_kf"
echo "input_switch_stress_v = $&input_switch_stress_v"
echo "input_switch_junction_v = $&input_switch_junction_v"

* Junction area the kit computed for a switch
let switch_as = @n.xdut.xm20.nsg13_lv_nmos[as] * 1e12
echo "input_switch_m20_as_um2 = $&switch_as"
.endc
.end
