* Clock boost testbench

.option method=gear reltol=1e-4

* Supplies and vcb through the bias block's impedance
vddd vddd 0 {vddd}
vcbs vcbs 0 {0.55 + 0}
rvcb vcbs vcb 1k
xcvcb vcb 0 cap_cmim w=58u l=58u m=1

* Phase shaped like phi1e: 7 of 16 periods, from a kit buffer
vin drive 0 pulse(0 {vddd} 2n 50p 50p 21.825n 50n)
xdrv in drive vddd 0 sg13g2_buf_4

* Boost into 150 fF of switch gates
xdut in vcb out vddd 0 clock_boost
xload out 0 cap_cmim w=10u l=10u m=1

.save v(vddd) v(in) v(out) v(vcb) i(vcbs) v(xdut.top) v(xdut.bottom) v(xdut.gate) v(xdut.stack) v(xdut.inb)
+ v(xdut.early) v(xdut.late)
.control
tran 2p 104n 0 10p
meas tran boost_high_v find v(out) at=73n
meas tran boost_low_v find v(out) at=99n
let top_level = boost_high_v
let rise_lo = 0.1 * top_level
let rise_hi = 0.9 * top_level
let half = 0.5 * v(vddd)[0]
meas tran t_in_rise when v(in)=$&half rise=2
meas tran t_in_fall when v(in)=$&half fall=2
meas tran t_out_r10 when v(out)=$&rise_lo rise=2
meas tran t_out_r90 when v(out)=$&rise_hi rise=2
meas tran t_out_f90 when v(out)=$&rise_hi fall=2
meas tran t_out_f10 when v(out)=$&rise_lo fall=2
meas tran t_out_r50 when v(out)=$&half rise=2
meas tran t_out_f50 when v(out)=$&half fall=2
let boost_rise_ps = (t_out_r90 - t_out_r10) * 1e12
let boost_fall_ps = (t_out_f10 - t_out_f90) * 1e12
let boost_delay_rise_ps = (t_out_r50 - t_in_rise) * 1e12
let boost_delay_fall_ps = (t_out_f50 - t_in_fall) * 1e12
meas tran vcb_charge integ i(vcbs) from=52n to=102n
let boost_vcb_ua = -vcb_charge / 50n * 1e6

* Largest voltage across gate, drain and source of any device
let out = v(out)
let top = v(xdut.top)
let bottom = v(xdut.bottom)
let gate = v(xdut.gate)
let stack = v(xdut.stack)
let inb = v(xdut.inb)
let inp = v(in)
let early = v(xdut.early)
let late = v(xdut.late)
let vcbn = v(vcb)
let vdd = v(vddd)
let boost_stress_v = 0
foreach pair inb-inp inp inb inp-vdd inb-vdd early-inb early early-vdd late-early late late-vdd bottom-late bottom out-top out-vdd vdd-top out-bottom out-vcbn vcbn-bottom gate-top gate-out inp-bottom inp-gate gate-bottom vdd-stack vdd-out out-stack inb-stack stack gate-vdd
  let pair_max = vecmax(abs($pair))
  if pair_max > boost_stress_v
    let boost_stress_v = pair_max
  end
end

* Junctions to the substrate and from the top-plate well
let boost_junction_v = vecmax(out)
foreach pair top-out top-gate top-vdd
  let pair_max = vecmax(abs($pair))
  if pair_max > boost_junction_v
    let boost_junction_v = pair_max
  end
end

echo "boost_high_v = $&boost_high_v"
echo "boost_low_v = $&boost_low_v"
echo "boost_rise_ps = $&boost_rise_ps"
echo "boost_fall_ps = $&boost_fall_ps"
echo "boost_delay_rise_ps = $&boost_delay_rise_ps"
echo "boost_delay_fall_ps = $&boost_delay_fall_ps"
echo "boost_vcb_ua = $&boost_vcb_ua"
echo "boost_stress_v = $&boost_stress_v"
echo "boost_junction_v = $&boost_junction_v"
.endc
.end
