* Switch drivers

.subckt switch_drivers clk phi1 phi1e phi2 phir strobe shx shz init retime_enable
+ o_phi1 o_phi1_n o_p1e o_p1e_n o_p2 o_p2_n o_pr o_pr_n o_init o_init_n o_strobe
+ o_shx o_shx_n o_shz o_shz_n o_shd o_shd_n vddd vss

* Drive the phases
xphases phi1 phi1e phi2 phir strobe init o_phi1 o_phi1_n o_p1e o_p1e_n
+ o_p2 o_p2_n o_pr o_pr_n o_init o_init_n o_strobe vddd vss phase_drivers

* Gate the retiming clock
* The enable is launched by a rising edge and moves only while clk is high,
* which holds the NOR low, so the gated clock cannot glitch. Only the falling
* edges E7.5 to E11.5 reach the flip-flops. A NOR is used rather than the
* kit's clock-gating cell, whose inverters would switch at every clock edge,
* and clk drives its outer PMOS, so that no node is charged or discharged
* while it is stopped.
xstop retime_stop retime_enable vddd vss sg13g2_inv_1
xgate retime_clk clk retime_stop vddd vss sg13g2_nor2_1

* Retime the shift window on the falling clock edge
* Both window edges come from the same flip-flop, so its width is two
* clock periods whatever the delay of the control logic. The enable also
* holds the flip-flops in reset while their clock is stopped, so that one
* that powers up set cannot open the window.
xffx window_x retime_clk shx retime_enable vddd vss sg13g2_dfrbpq_1
xffz window_z retime_clk shz retime_enable vddd vss sg13g2_dfrbpq_1

* Drive the steering switches
* Two inverters follow the flip-flop rather than a buffer, which keeps the
* window within 40 ps of two periods at every corner.
xshxi window_x_n window_x vddd vss sg13g2_inv_2
xshx o_shx window_x_n vddd vss sg13g2_inv_4
xshxn o_shx_n window_x vddd vss sg13g2_inv_4
xshzi window_z_n window_z vddd vss sg13g2_inv_2
xshz o_shz window_z_n vddd vss sg13g2_inv_4
xshzn o_shz_n window_z vddd vss sg13g2_inv_4
xshd o_shd window_x window_z vddd vss sg13g2_nor2_2
xshdn o_shd_n window_x window_z vddd vss sg13g2_or2_2

.ends switch_drivers

* Phase drivers without the window, for the next-stage load as well
.subckt phase_drivers phi1 phi1e phi2 phir strobe init o_phi1 o_phi1_n o_p1e o_p1e_n
+ o_p2 o_p2_n o_pr o_pr_n o_init o_init_n o_strobe vddd vss

* Drive the sampling phase, whose fall is the sampling instant
xp1e o_p1e phi1e vddd vss sg13g2_buf_4
xp1en o_p1e_n phi1e vddd vss sg13g2_inv_4

* Open the input switches one delay cell (140 ps at tt) after the sampling instant
xphi1d phi1_late phi1 vddd vss sg13g2_dlygate4sd1_1
xphi1 o_phi1 phi1_late vddd vss sg13g2_buf_4
xphi1n o_phi1_n phi1_late vddd vss sg13g2_inv_4

* Strobe the comparators just after the boosted sampling phase falls
xstb strobe_late strobe vddd vss sg13g2_dlygate4sd1_1
xstrobe o_strobe strobe_late vddd vss sg13g2_buf_4

* Drive amplification, output short and init
xp2 o_p2 phi2 vddd vss sg13g2_buf_4
xp2n o_p2_n phi2 vddd vss sg13g2_inv_4
xpr o_pr phir vddd vss sg13g2_buf_4
xprn o_pr_n phir vddd vss sg13g2_inv_4
xinit o_init init vddd vss sg13g2_buf_4
xinitn o_init_n init vddd vss sg13g2_inv_4

.ends phase_drivers
