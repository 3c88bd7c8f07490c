* Quoshift stage

.subckt quoshift_stage vinp vinn voutp voutn vcm clk rst_n ibias
+ tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4
+ d_x d_z nphi1 nphi1e nphi2 nphir nstrobe init vdda vddd vddl vss

* conversion control (d_cosim or gates)
xctl clk rst_n cmp_hi cmp_lo phi1 phi1e phi2 phir strobe shx shz init d_x d_z
+ nphi1 nphi1e nphi2 nphir nstrobe retime_enable vddl vss control

* drivers and window retiming
xdrv clk phi1 phi1e phi2 phir strobe shx shz init retime_enable
+ o_phi1 o_phi1_n o_p1e o_p1e_n o_p2 o_p2_n o_pr o_pr_n o_init o_init_n o_strobe
+ o_shx o_shx_n o_shz o_shz_n o_shd o_shd_n vddd vss switch_drivers

* boosted phases; init stays at the logic level, because a boost circuit
* cannot charge while its input is high from power-up
xb1e o_p1e vcb p1e_h vddd vss clock_boost
xb2 o_p2 vcb p2_h vddd vss clock_boost
xbr o_pr vcb pr_h vddd vss clock_boost

* bootstrapped input switches
xswp vinp a1p a2p kn o_phi1 o_phi1_n bstp vddd vss input_switch
xswn vinn a1n a2n kp o_phi1 o_phi1_n bstn vddd vss input_switch

* series capacitor MDAC
xcore a1p a2p kp a1n a2n kn inp inn voutp voutn cmc vcm vcm_b ib_ota
+ p1e_h o_p1e_n p2_h o_p2_n pr_h o_pr_n o_init o_init_n vdda vss mdac_core

* shift source
xsrc inp inn vcm_b o_shx o_shx_n o_shz o_shz_n o_shd o_shd_n
+ tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 ib_srcp ib_srcn vdda vss cmrs_source

* sub-range comparators (the low one sees the input reversed)
xcmph vinp vinn o_strobe cmp_hi cmp_hi_n ib_cmph vdda vss comparator
xcmpl vinn vinp o_strobe cmp_lo cmp_lo_n ib_cmpl vdda vss comparator

* bias and levels
xbias ibias vcm vcm_b vcb ib_ota ib_cmph ib_cmpl ib_srcp ib_srcn vdda vss bias

* wire loads between blocks
xwires vinp vinn a1p a2p kp a1n a2n kn inp inn voutp voutn vcm_b vcb
+ p1e_h p2_h pr_h o_phi1 o_strobe o_shx o_shz o_shd cmp_hi cmp_lo vss stage_wires
.ends quoshift_stage

* Estimated routing capacitance between the blocks. The core's own nets carry
* theirs inside mdac_core, so this group stays when the core is drawn.
.subckt stage_wires vinp vinn a1p a2p kp a1n a2n kn inp inn voutp voutn vcm_b vcb
+ p1e_h p2_h pr_h phi1 strobe shx shz shd cmp_hi cmp_lo vss
* input pins to switches and comparators, 150 um of M2
xcw1 vinp vss cparasitic c=15f
xcw2 vinn vss cparasitic c=15f
* switches to the capacitor array, 40 um
xcw3 a1p vss cparasitic c=4f
xcw4 a2p vss cparasitic c=4f
xcw5 a1n vss cparasitic c=4f
xcw6 a2n vss cparasitic c=4f
xcw7 kp vss cparasitic c=3f
xcw8 kn vss cparasitic c=3f
* source to OTA inputs, 30 um kept short
xcw9 inp vss cparasitic c=3f
xcw10 inn vss cparasitic c=3f
* outputs to the next stage, 100 um
xcw11 voutp vss cparasitic c=10f
xcw12 voutn vss cparasitic c=10f
* level lines
xcw13 vcm_b vss cparasitic c=30f
xcw14 vcb vss cparasitic c=20f
* boosted and logic phase lines, 60 um to 150 um
xcw15 p1e_h vss cparasitic c=8f
xcw16 p2_h vss cparasitic c=10f
xcw17 pr_h vss cparasitic c=5f
xcw18 phi1 vss cparasitic c=10f
xcw19 strobe vss cparasitic c=8f
xcw20 shx vss cparasitic c=5f
xcw21 shz vss cparasitic c=5f
xcw22 shd vss cparasitic c=5f
xcw23 cmp_hi vss cparasitic c=5f
xcw24 cmp_lo vss cparasitic c=5f
.ends stage_wires
