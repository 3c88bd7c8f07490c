* Whole-stage harness

* The deck sets tper, trst, a source vvid on node vid (the differential input
* with 100 ps edges) and the trim pins tp0..tp4 and tn0..tn4. It may set a
* supply tone and a supply ramp.

* defaults: no tone, supplies ramped from zero in 5 ns (decks run
* with uic, because an operating point of the whole stage does not converge)
.param tone=0 tone_start=0 ramp_start=0 tramp=5n

* supplies, the load's apart; vdda carries the tone in series
vvdda vdda_ramp 0 pwl(0 {vdd * ramp_start} {tramp} {vdd})
vtone vdda vdda_ramp sin(0 {tone} 1meg {tone_start})
vvddd vddd 0 pwl(0 {vddd * ramp_start} {tramp} {vddd})
vvddl vddl 0 pwl(0 {vddd * ramp_start} {tramp} {vddd})
vvdda_load vdda_load 0 pwl(0 {vdd * ramp_start} {tramp} {vdd})
vvddd_load vddd_load 0 pwl(0 {vddd * ramp_start} {tramp} {vddd})

* 320 MHz clock through 50 ohm
vclk clk_source 0 pulse(0 {vddd} {tper/2} 100p 100p {tper/2 - 100p} {tper})
rclk clk_source clk 50

* reset, released between clock edges
vrst rst_n 0 pwl(0 0 {trst} 0 {trst + 100p} {vddd})

* bias currents into the pins
ibias vdda ibias 10u
ibias_load vdda_load ibias_load 10u

* input driver following the vcm pin, 50 ohm each side
bdrivep drivep 0 v = v(vcm) + v(vid) / 2
bdriven driven 0 v = v(vcm) - v(vid) / 2
rdrivep drivep vinp 50
rdriven driven vinn 50

* stage under test
xdut vinp vinn voutp voutn vcm clk rst_n ibias
+ tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4
+ d_x d_z nphi1 nphi1e nphi2 nphir nstrobe init vdda vddd vddl 0 quoshift_stage

* next stage as load
xload voutp voutn clk nphi1 nphi1e nphi2 nphir nstrobe init ibias_load
+ load_outp load_outn vdda_load vddd_load 0 quoshift_load
