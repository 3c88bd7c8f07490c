* Switch driver chain testbench

* A 1 Tohm shunt on every node lets the operating point converge with the
* sampling plates floating behind open switches.
.option method=gear reltol=1e-4 rshunt=1e12
.include ../spice/control_cosim.spice
.include ../spice/switch_drivers.spice

* Supplies and vcb through the bias block's impedance
vddd vddd 0 {vddd}
vcbs vcbs 0 {0.55 + 0}
rvcb vcbs vcb 1k
xcvcb vcb 0 cap_cmim w=58u l=58u m=1
vcm vcms 0 {0.7 + 0}
rcm vcms vcm 100

* 320 MHz clock from a kit buffer, reset released after 5 ns, X decisions
vclk clk_src 0 pulse(0 {vddd} 1n 50p 50p 1.5125n 3.125n)
xclk clk clk_src vddd 0 sg13g2_buf_8
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vddd})
rrst rst_src rst_n 1k
vhi hi_src 0 {vddd}
rhi hi_src cmp_hi 1k
vlo lo_src 0 0
rlo lo_src cmp_lo 1k

* Control, drivers and boost circuits
xctl clk rst_n cmp_hi cmp_lo phi1 phi1e phi2 phir strobe shx shz init d_x d_z
+ nphi1 nphi1e nphi2 nphir nstrobe retime_enable vddd 0 control
xdrv clk phi1 phi1e phi2 phir strobe shx shz init retime_enable o_phi1 o_phi1_n o_p1e o_p1e_n
+ o_p2 o_p2_n o_pr o_pr_n o_init o_init_n o_strobe o_shx o_shx_n o_shz o_shz_n o_shd o_shd_n vddd 0
+ switch_drivers
xbp1e o_p1e vcb p1e_h vddd 0 clock_boost
xbp2 o_p2 vcb p2_h vddd 0 clock_boost
xbpr o_pr vcb pr_h vddd 0 clock_boost
xbinit o_init vcb init_h vddd 0 clock_boost

* Switch gate loads of the capacitor network and the CMFB
xlp1e p1e_h 0 cap_cmim w=8.16u l=8.16u m=1
xlp2 p2_h 0 cap_cmim w=8.16u l=8.16u m=1
xlpr pr_h 0 cap_cmim w=3.65u l=3.65u m=1
xlinit init_h 0 cap_cmim w=3.65u l=3.65u m=1
xlp1en o_p1e_n 0 cap_cmim w=3.65u l=3.65u m=1
xlp2n o_p2_n 0 cap_cmim w=3.65u l=3.65u m=1
xlprn o_pr_n 0 cap_cmim w=3.65u l=3.65u m=1
xlinitn o_init_n 0 cap_cmim w=3.65u l=3.65u m=1

* Input switches of both sides on their plates
vinp inp_src 0 {0.95 + 0}
rinp inp_src vinp 50
vinn inn_src 0 {0.45 + 0}
rinn inn_src vinn 50
xswp vinp a1p a2p kfp o_phi1 o_phi1_n bstp vddd 0 input_switch
xswn vinn a1n a2n kfn o_phi1 o_phi1_n bstn vddd 0 input_switch
xc1p vcm a1p cap_cmim w=18.26u l=18.26u m=1
xc2p vcm a2p cap_cmim w=18.26u l=18.26u m=1
xckp kfp vcm cap_cmim w=2u l=2u m=1
xc1n vcm a1n cap_cmim w=18.26u l=18.26u m=1
xc2n vcm a2n cap_cmim w=18.26u l=18.26u m=1
xckn kfn vcm cap_cmim w=2u l=2u m=1

* Comparator clocks and steering switch gates
xlstrobe o_strobe 0 cap_cmim w=3.65u l=3.65u m=1
xlshx o_shx 0 cap_cmim w=2.58u l=2.58u m=1
xlshxn o_shx_n 0 cap_cmim w=2.58u l=2.58u m=1
xlshz o_shz 0 cap_cmim w=2.58u l=2.58u m=1
xlshzn o_shz_n 0 cap_cmim w=2.58u l=2.58u m=1
xlshd o_shd 0 cap_cmim w=2.58u l=2.58u m=1
xlshdn o_shd_n 0 cap_cmim w=2.58u l=2.58u m=1

.save v(vddd) v(clk) v(phi1e) v(o_p1e) v(p1e_h) v(o_phi1) v(bstp) v(bstn) v(o_strobe) v(o_p2) v(p2_h)
+ v(o_pr) v(pr_h) v(o_init) v(init_h) v(o_shx) v(o_shd) v(init) v(xdrv.retime_clk) i(vddd)

.control
tran 5p 120n 0 10p
let half = 0.5 * v(vddd)[0]

* Sampling instant of the first conversion after init and the clock edge E7 before it
meas tran t_p1e when v(o_p1e)=$&half fall=1
let t_look = t_p1e - 1n
meas tran t_e7 when v(clk)=$&half rise=1 td=$&t_look
meas tran t_p1e_h when v(p1e_h)=$&half fall=1
meas tran t_phi1 when v(o_phi1)=$&half fall=1 td=$&t_look
meas tran t_bstp when v(bstp)=$&half fall=1 td=$&t_look
meas tran t_bstn when v(bstn)=$&half fall=1 td=$&t_look
meas tran t_strobe when v(o_strobe)=$&half rise=1
let drivers_p1e_delay_ps = (t_p1e - t_e7) * 1e12
let drivers_p1e_boost_delay_ps = (t_p1e_h - t_e7) * 1e12
let drivers_phi1_after_p1e_ps = (t_phi1 - t_p1e) * 1e12
let drivers_strobe_after_p1e_ps = (t_strobe - t_p1e) * 1e12
let drivers_strobe_after_boost_ps = (t_strobe - t_p1e_h) * 1e12
let drivers_input_after_sampling_ps = (min(t_bstp, t_bstn) - t_p1e_h) * 1e12

* E7.5, E8.5 and the amplification phases
meas tran t_e75 when v(clk)=$&half fall=1 td=$&t_e7
let t_e8 = t_e7 + 3.125n
let t_look = t_e8 + 1n
meas tran t_e85 when v(clk)=$&half fall=1 td=$&t_e8
meas tran t_pr when v(o_pr)=$&half rise=1 td=$&t_e75
meas tran t_pr_h when v(pr_h)=$&half rise=1 td=$&t_e75
meas tran t_p2 when v(o_p2)=$&half rise=1 td=$&t_e85
meas tran t_p2_h when v(p2_h)=$&half rise=1 td=$&t_e85
let drivers_pr_delay_ps = (t_pr - t_e75) * 1e12
let drivers_pr_boost_delay_ps = (t_pr_h - t_e75) * 1e12
let drivers_p2_delay_ps = (t_p2 - t_e85) * 1e12
let drivers_p2_boost_delay_ps = (t_p2_h - t_e85) * 1e12

* Shift window
meas tran t_shx_on when v(o_shx)=$&half rise=1 td=$&t_e8
meas tran t_shx_off when v(o_shx)=$&half fall=1 td=$&t_shx_on
meas tran t_shd_off when v(o_shd)=$&half fall=1 td=$&t_e8
let drivers_window_ps = (t_shx_off - t_shx_on) * 1e12
let drivers_window_delay_ps = (t_shx_on - t_e85) * 1e12
let drivers_shd_before_shx_ps = (t_shx_on - t_shd_off) * 1e12

* Gated retiming clock while its enable rises at E7 and falls at E12
let t_open_from = t_e7 - 1n
let t_open_to = t_e75 - 30p
let t_look = t_e7 + 15.625n - 500p
let low = 0.02 * v(vddd)[0]
meas tran t_close_from when v(xdrv.retime_clk)=$&low fall=1 td=$&t_look
let t_close_to = t_close_from + 1.4n
meas tran gate_open_peak max v(xdrv.retime_clk) from=$&t_open_from to=$&t_open_to
meas tran gate_close_peak max v(xdrv.retime_clk) from=$&t_close_from to=$&t_close_to
let drivers_gate_glitch_mv = max(gate_open_peak, gate_close_peak) * 1e3

* init falls after the first conversion
meas tran t_init when v(o_init)=$&half fall=1
meas tran t_init_h when v(init_h)=$&half fall=1

* Supply current of drivers, boosts and input switches over that conversion
meas tran vddd_charge integ i(vddd) from=$&t_e7 to=$&t_look
let t_conv = t_e7 - 21.875n
let t_conv_end = t_conv + 50n
meas tran conv_charge integ i(vddd) from=$&t_conv to=$&t_conv_end
let drivers_vddd_uw = -conv_charge / 50n * v(vddd)[0] * 1e6

echo "drivers_p1e_delay_ps = $&drivers_p1e_delay_ps"
echo "drivers_p1e_boost_delay_ps = $&drivers_p1e_boost_delay_ps"
echo "drivers_phi1_after_p1e_ps = $&drivers_phi1_after_p1e_ps"
echo "drivers_strobe_after_p1e_ps = $&drivers_strobe_after_p1e_ps"
echo "drivers_strobe_after_boost_ps = $&drivers_strobe_after_boost_ps"
echo "drivers_input_after_sampling_ps = $&drivers_input_after_sampling_ps"
echo "drivers_pr_delay_ps = $&drivers_pr_delay_ps"
echo "drivers_pr_boost_delay_ps = $&drivers_pr_boost_delay_ps"
echo "drivers_p2_delay_ps = $&drivers_p2_delay_ps"
echo "drivers_p2_boost_delay_ps = $&drivers_p2_boost_delay_ps"
echo "drivers_window_ps = $&drivers_window_ps"
echo "drivers_window_delay_ps = $&drivers_window_delay_ps"
echo "drivers_shd_before_shx_ps = $&drivers_shd_before_shx_ps"
echo "drivers_gate_glitch_mv = $&drivers_gate_glitch_mv"
echo "drivers_vddd_uw = $&drivers_vddd_uw"
.endc
.end
