* Conversion control in d_cosim

.subckt control clk rst_n cmp_hi cmp_lo phi1 phi1e phi2 phir strobe shx shz init d_x d_z
+ nphi1 nphi1e nphi2 nphir nstrobe retime_enable vddd vss

* Sense inputs at half of vddd
ain [%vd(clk vss) %vd(rst_n vss) %vd(cmp_hi vss) %vd(cmp_lo vss)]
+ [clk_d rst_n_d cmp_hi_d cmp_lo_d] control_in
.model control_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=2p fall_delay=2p)

* Run the RTL
alogic [clk_d rst_n_d cmp_hi_d cmp_lo_d]
+ [phi1_d phi1e_d phi2_d phir_d strobe_d shx_d shz_d init_d d_x_d d_z_d
+ nphi1_d nphi1e_d nphi2_d nphir_d nstrobe_d retime_enable_d] control_logic
.model control_logic d_cosim(simulation="$ROOT/build/cosim/control_cosim.so" delay=5p)

* Drive outputs from 0 to vddd, low until the RTL first drives them
aout [phi1_d phi1e_d phi2_d phir_d strobe_d shx_d shz_d init_d d_x_d d_z_d
+ nphi1_d nphi1e_d nphi2_d nphir_d nstrobe_d retime_enable_d]
+ [phi1 phi1e phi2 phir strobe shx shz init d_x d_z nphi1 nphi1e nphi2 nphir nstrobe retime_enable]
+ control_out
.model control_out dac_bridge(out_low=0 out_high={vddd} out_undef=0
+ input_load=1f t_rise=50p t_fall=50p)

.ends
