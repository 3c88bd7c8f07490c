* Flip-flop power known answer

* The flip-flops under test have supplies of their own, so the clock
* buffer, the ties and the feedback inverters are not counted.
vddd vddd 0 {vddd}
vff vff 0 {vddd}
vhold vhold 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 1n 50p 50p 1.5125n 3.125n)
xclk clk clk_src vddd 0 sg13g2_buf_8
xtie reset_off vddd 0 sg13g2_tiehi
xlow data_low vddd 0 sg13g2_tielo

* Eight toggling flip-flops

xff0 q0 clk d0 reset_off vff 0 sg13g2_dfrbpq_1
xff1 q1 clk d1 reset_off vff 0 sg13g2_dfrbpq_1
xff2 q2 clk d2 reset_off vff 0 sg13g2_dfrbpq_1
xff3 q3 clk d3 reset_off vff 0 sg13g2_dfrbpq_1
xff4 q4 clk d4 reset_off vff 0 sg13g2_dfrbpq_1
xff5 q5 clk d5 reset_off vff 0 sg13g2_dfrbpq_1
xff6 q6 clk d6 reset_off vff 0 sg13g2_dfrbpq_1
xff7 q7 clk d7 reset_off vff 0 sg13g2_dfrbpq_1
xinv0 d0 q0 vddd 0 sg13g2_inv_1
xinv1 d1 q1 vddd 0 sg13g2_inv_1
xinv2 d2 q2 vddd 0 sg13g2_inv_1
xinv3 d3 q3 vddd 0 sg13g2_inv_1
xinv4 d4 q4 vddd 0 sg13g2_inv_1
xinv5 d5 q5 vddd 0 sg13g2_inv_1
xinv6 d6 q6 vddd 0 sg13g2_inv_1
xinv7 d7 q7 vddd 0 sg13g2_inv_1

* Eight clocked flip-flops holding their data, half high and half low
xhold0 h0 clk reset_off reset_off vhold 0 sg13g2_dfrbpq_1
xhold1 h1 clk reset_off reset_off vhold 0 sg13g2_dfrbpq_1
xhold2 h2 clk reset_off reset_off vhold 0 sg13g2_dfrbpq_1
xhold3 h3 clk reset_off reset_off vhold 0 sg13g2_dfrbpq_1
xhold4 h4 clk data_low reset_off vhold 0 sg13g2_dfrbpq_1
xhold5 h5 clk data_low reset_off vhold 0 sg13g2_dfrbpq_1
xhold6 h6 clk data_low reset_off vhold 0 sg13g2_dfrbpq_1
xhold7 h7 clk data_low reset_off vhold 0 sg13g2_dfrbpq_1

.save v(vddd) v(clk) v(q0) i(vff) i(vhold)

.control
tran 5p 60n

* Average over 15 clock periods after start-up
meas tran ff_charge integ i(vff) from=10.375n to=57.25n
meas tran hold_charge integ i(vhold) from=10.375n to=57.25n
let flop_power_uw = -ff_charge / 46.875n * v(vddd)[0] * 1e6
let flop_power_per_flop_uw = flop_power_uw / 8
let flop_power_ratio = flop_power_uw / (8 * 11.5)

* Typical Liberty energy of a toggling flip-flop: 20.7 fJ on the clock's
* falling edge plus 25.9 fJ on the Q transition, 46.6 fJ a cycle.
let flop_power_liberty_ratio = flop_power_uw / (8 * 46.6f * 320e6 * 1e6)
let flop_power_clock_only_uw = -hold_charge / 46.875n * v(vddd)[0] * 1e6
let flop_power_clock_only_ratio = flop_power_clock_only_uw / (8 * 11.5)
meas tran q_edges trig v(q0) val=0.6 rise=2 targ v(q0) val=0.6 rise=3
let toggle_mhz = 2 / q_edges * 1e-6
echo "flop_power_uw = $&flop_power_uw"
echo "flop_power_per_flop_uw = $&flop_power_per_flop_uw"
echo "flop_power_ratio = $&flop_power_ratio"
echo "flop_power_liberty_ratio = $&flop_power_liberty_ratio"
echo "flop_power_clock_only_uw = $&flop_power_clock_only_uw"
echo "flop_power_clock_only_ratio = $&flop_power_clock_only_ratio"
echo "flop_power_toggle_mhz = $&toggle_mhz"
.endc
.end
