* Whole-stage harness

* The deck sets tper, trst and a source vvid on node vid, the differential
* input with 100 ps edges. It may set the trim bits tpb0..tpb4 and tnb0..tnb4
* (tpa, tna after tswitch), a supply tone and a supply ramp.

* defaults: mid code, no tone, supplies ramped from zero in 5 ns (decks run
* with uic, because an operating point of the whole stage does not converge)
.param tpb0=0 tpb1=0 tpb2=0 tpb3=0 tpb4=1 tnb0=0 tnb1=0 tnb2=0 tnb3=0 tnb4=1
.param tpa0=0 tpa1=0 tpa2=0 tpa3=0 tpa4=1 tna0=0 tna1=0 tna2=0 tna3=0 tna4=1
.param tswitch=1 tone=0 tone_start=0 ramp_start=0 tramp=5n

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

* trim pins, codes tpb/tnb until tswitch, then tpa/tna
vtp0 tp0 0 pwl(0 {vddd * tpb0} {tswitch} {vddd * tpb0} {tswitch + 100p} {vddd * tpa0})
vtp1 tp1 0 pwl(0 {vddd * tpb1} {tswitch} {vddd * tpb1} {tswitch + 100p} {vddd * tpa1})
vtp2 tp2 0 pwl(0 {vddd * tpb2} {tswitch} {vddd * tpb2} {tswitch + 100p} {vddd * tpa2})
vtp3 tp3 0 pwl(0 {vddd * tpb3} {tswitch} {vddd * tpb3} {tswitch + 100p} {vddd * tpa3})
vtp4 tp4 0 pwl(0 {vddd * tpb4} {tswitch} {vddd * tpb4} {tswitch + 100p} {vddd * tpa4})
vtn0 tn0 0 pwl(0 {vddd * tnb0} {tswitch} {vddd * tnb0} {tswitch + 100p} {vddd * tna0})
vtn1 tn1 0 pwl(0 {vddd * tnb1} {tswitch} {vddd * tnb1} {tswitch + 100p} {vddd * tna1})
vtn2 tn2 0 pwl(0 {vddd * tnb2} {tswitch} {vddd * tnb2} {tswitch + 100p} {vddd * tna2})
vtn3 tn3 0 pwl(0 {vddd * tnb3} {tswitch} {vddd * tnb3} {tswitch + 100p} {vddd * tna3})
vtn4 tn4 0 pwl(0 {vddd * tnb4} {tswitch} {vddd * tnb4} {tswitch + 100p} {vddd * tna4})

* stage under test
xdut vinp vinn voutp voutn vcm clk rst_n ibias
+ tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4
+ d_x d_z nphi1 nphi1e nphi2 nphir nstrobe init vdda vddd vddl 0 quoshift_stage

* next stage as load
xload voutp voutn clk nphi1 nphi1e nphi2 nphir nstrobe init ibias_load
+ load_outp load_outn vdda_load vddd_load 0 quoshift_load
