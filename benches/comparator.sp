Comparator pair thresholds through a slow ramp

.param cmoff=0

* supplies and reference current
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0
Ibias vdda ibias 10u

Xbias ibias vcm vcm_b vcb ib_ota ib_cmph ib_cmpl ib_srcp ib_srcn vdda vss bias

* input driver: differential ramp around vcm, 50 ohm each side; it is slow (0.4 mV/ns) from
* -200 mV to -50 mV and from +50 mV to +200 mV, where the thresholds lie, and fast elsewhere
Vramp ramp 0 PWL(0 -0.25 50n -0.25 60n -0.2 435n -0.05 455n 0.05 830n 0.2 840n 0.25)
Bdrvp drvp 0 V = v(vcm) + {cmoff} + 0.5 * v(ramp)
Bdrvn drvn 0 V = v(vcm) + {cmoff} - 0.5 * v(ramp)
Rsp drvp vinp 50
Rsn drvn vinn 50

* strobe: 160 MHz, 3.125 ns high, 100 ps edges
Vclk clks 0 PULSE(0 {vddd} 10n 100p 100p 3.025n 6.25n)
Rclk clks clk 50

Xhigh vinp vinn clk qh qh_n ib_cmph vdda vss comparator
Xlow vinn vinp clk ql ql_n ib_cmpl vdda vss comparator

* start the output latches from a defined state
.ic v(qh)=0 v(qh_n)={vdd} v(ql)={vdd} v(ql_n)=0

.save v(vinp) v(vinn) v(drvp) v(drvn) v(qh) v(ql) v(clk)
.option method=gear reltol=1e-4
.tran 5p 850n 0 50p

* first flip of each comparator
.meas tran tflip_high when v(qh)='vdd/2' rise=1
.meas tran tflip_low when v(ql)='vdd/2' fall=1

* strobe edge that made each flip (strobe rises at 10 ns + k x 6.25 ns) and the ramp there
.meas tran edge_high param='10n + floor((tflip_high - 10n) / 6.25n) * 6.25n'
.meas tran edge_low param='10n + floor((tflip_low - 10n) / 6.25n) * 6.25n'
.meas tran vth_high param='0.05 + 0.15 * (edge_high - 455n) / 375n'
.meas tran vth_low param='-0.2 + 0.15 * (edge_low - 60n) / 375n'

* kickback: largest step of the inputs away from the driver
.meas tran kick_p max par('abs(v(vinp)-v(drvp))') from=100n to=840n
.meas tran kick_n max par('abs(v(vinn)-v(drvn))') from=100n to=840n

* kickback left 2 ns after the strobe edges at 322.5 ns and 325.725 ns
.meas tran kick_rise find par('abs(v(vinp)-v(drvp)) + abs(v(vinn)-v(drvn))') at=324.5n
.meas tran kick_fall find par('abs(v(vinp)-v(drvp)) + abs(v(vinn)-v(drvn))') at=327.725n

.meas tran high_error_mv param='(vth_high - 0.125) * 1000'
.meas tran low_error_mv param='(vth_low + 0.125) * 1000'
.meas tran decision_high_ns param='(tflip_high - edge_high) * 1e9'
.meas tran decision_low_ns param='(tflip_low - edge_low) * 1e9'
.meas tran kickback_mv param='max(kick_p, kick_n) * 1000'
.meas tran kickback_settled_mv param='max(kick_rise, kick_fall) * 1000'

.end
