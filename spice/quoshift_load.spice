* Next-stage load

* A copy of the stage's front end and core on the phases shifted by eight
* periods, so that C1 of the load sits on a real virtual ground. It has no
* shift source and no control of its own.
.subckt quoshift_load vinp vinn clk nphi1 nphi1e nphi2 nphir nstrobe init ibias
+ voutp voutn vdda vddd vss

* phase drivers; the copy has no window, so nothing in it is clocked and
* its clk port is left unused
xdrv nphi1 nphi1e nphi2 nphir nstrobe init
+ o_phi1 o_phi1_n o_p1e o_p1e_n o_p2 o_p2_n o_pr o_pr_n o_init o_init_n o_strobe
+ vddd vss phase_drivers

* boosted phases; init stays at the logic level, because a boost circuit
* cannot charge while its input is high from power-up
xb1e o_p1e vcb p1e_h vddd vss clock_boost
xb2 o_p2 vcb p2_h vddd vss clock_boost
xbr o_pr vcb pr_h vddd vss clock_boost

* input switches
xswp vinp a1p a2p kn o_phi1 o_phi1_n bstp vddd vss input_switch
xswn vinn a1n a2n kp o_phi1 o_phi1_n bstn vddd vss input_switch

* core
xcore a1p a2p kp a1n a2n kn inp inn voutp voutn cmc vcm vcm_b ib_ota
+ p1e_h o_p1e_n p2_h o_p2_n pr_h o_pr_n o_init o_init_n vdda vss mdac_core

* comparators
xcmph vinp vinn o_strobe cmp_hi cmp_hi_n ib_cmph vdda vss comparator
xcmpl vinn vinp o_strobe cmp_lo cmp_lo_n ib_cmpl vdda vss comparator

* bias
xbias ibias vcm vcm_b vcb ib_ota ib_cmph ib_cmpl ib_srcp ib_srcn vdda vss bias
* source bias lines of the absent shift source, held by diodes of the
* size of its reference devices (MPR0 with MPR1, MNR0 with MNR1)
xdp ib_srcp ib_srcp vdda vdda sg13_lv_pmos w=8u l=2u
xdn ib_srcn ib_srcn vss vss sg13_lv_nmos w=3u l=2u

* wire loads; the steering lines of the absent source are tied off
xwires vinp vinn a1p a2p kp a1n a2n kn inp inn voutp voutn vcm_b vcb
+ p1e_h p2_h pr_h o_phi1 o_strobe vss vss vss cmp_hi cmp_lo vss stage_wires
.ends quoshift_load
