Y-mode conversions of the MDAC core
* Nine conversions of 16 periods at 320 MHz, the first starting one period after the
* operating point with init asserted. As in the control, every phase stays low during init. The first three are not judged:
* init, then two at Vid = 0 while the common mode recovers from the init release.
* Then Vid = +0.05, -0.05, +0.10, -0.10, +0.45 and -0.45 V, with no shift current.
* The residue is read at E15, when the next stage samples it.

.include ../spice/mdac_core.spice

.param vcb=0.55 tper=3.125n tconv='16 * tper' edge=100p rphase=200 tstart=3.125n
.param tboost='vcb + vddd'

* supplies and levels
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm_src 0 0.70
vcmb vcmb_src 0 0.70
rcm vcm_src vcm 20
rcmb vcmb_src vcm_b 20

* stage input through 50 ohm, one level a conversion
vinp vinp_src 0 pwl(0 0.7
+ {tstart + 3*tconv} 0.7 {tstart + 3*tconv + edge} 0.725 {tstart + 4*tconv} 0.725 {tstart + 4*tconv + edge} 0.675
+ {tstart + 5*tconv} 0.675 {tstart + 5*tconv + edge} 0.75 {tstart + 6*tconv} 0.75 {tstart + 6*tconv + edge} 0.65
+ {tstart + 7*tconv} 0.65 {tstart + 7*tconv + edge} 0.925 {tstart + 8*tconv} 0.925 {tstart + 8*tconv + edge} 0.475)
vinn vinn_src 0 pwl(0 0.7
+ {tstart + 3*tconv} 0.7 {tstart + 3*tconv + edge} 0.675 {tstart + 4*tconv} 0.675 {tstart + 4*tconv + edge} 0.725
+ {tstart + 5*tconv} 0.725 {tstart + 5*tconv + edge} 0.65 {tstart + 6*tconv} 0.65 {tstart + 6*tconv + edge} 0.75
+ {tstart + 7*tconv} 0.75 {tstart + 7*tconv + edge} 0.475 {tstart + 8*tconv} 0.475 {tstart + 8*tconv + edge} 0.925)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* phases of this stage: phi1 and phi1e from E0, phi1 falls 150 ps after E7,
* phir E7.5 to E8, phi2 E8.5 to E15.5, init for the first conversion
vphi1 phi1_src 0 pulse(0 {vddd} {tstart + tconv} {edge} {edge} {7*tper + 150p - edge} {tconv})
vphi1n phi1n_src 0 pulse({vddd} 0 {tstart + tconv} {edge} {edge} {7*tper + 150p - edge} {tconv})
vp1e p1e_src 0 pulse(0 {tboost} {tstart + tconv} {edge} {edge} {7*tper - edge} {tconv})
vp1en p1en_src 0 pulse({vddd} 0 {tstart + tconv} {edge} {edge} {7*tper - edge} {tconv})
vpr pr_src 0 pulse(0 {tboost} {tstart + tconv + 7.5*tper} {edge} {edge} {0.5*tper - edge} {tconv})
vprn prn_src 0 pulse({vddd} 0 {tstart + tconv + 7.5*tper} {edge} {edge} {0.5*tper - edge} {tconv})
vp2 p2_src 0 pulse(0 {tboost} {tstart + tconv + 8.5*tper} {edge} {edge} {7*tper - edge} {tconv})
vp2n p2n_src 0 pulse({vddd} 0 {tstart + tconv + 8.5*tper} {edge} {edge} {7*tper - edge} {tconv})
vinit init_src 0 pwl(0 {tboost} {tstart + tconv} {tboost} {tstart + tconv + edge} 0)
vinitn initn_src 0 pwl(0 0 {tstart + tconv} 0 {tstart + tconv + edge} {vddd})
rphi1 phi1_src phi1 {rphase}
rphi1n phi1n_src phi1_n {rphase}
rp1e p1e_src p1e_h {rphase}
rp1en p1en_src p1e_n {rphase}
rpr pr_src pr_h {rphase}
rprn prn_src pr_n {rphase}
rp2 p2_src p2_h {rphase}
rp2n p2n_src p2_n {rphase}
rinit init_src init_h {rphase}
rinitn initn_src init_n {rphase}

* stage under test
xswp vinp a1p a2p kn phi1 phi1_n bstp vddd 0 input_switch
xswn vinn a1n a2n kp phi1 phi1_n bstn vddd 0 input_switch
xdut a1p a2p kp a1n a2n kn inp inn outp outn cmc vcm vcm_b ib
+ p1e_h p1e_n p2_h p2_n pr_h pr_n init_h init_n vdda 0 mdac_core
iib vdda ib 10u

* next stage on the phases shifted by 8 periods
vqphi1 qphi1_src 0 pulse(0 {vddd} {tstart + tconv + 8*tper} {edge} {edge} {7*tper + 150p - edge} {tconv})
vqphi1n qphi1n_src 0 pulse({vddd} 0 {tstart + tconv + 8*tper} {edge} {edge} {7*tper + 150p - edge} {tconv})
vqp1e qp1e_src 0 pulse(0 {tboost} {tstart + tconv + 8*tper} {edge} {edge} {7*tper - edge} {tconv})
vqp1en qp1en_src 0 pulse({vddd} 0 {tstart + tconv + 8*tper} {edge} {edge} {7*tper - edge} {tconv})
vqpr qpr_src 0 pulse(0 {tboost} {tstart + tconv + 15.5*tper} {edge} {edge} {0.5*tper - edge} {tconv})
vqprn qprn_src 0 pulse({vddd} 0 {tstart + tconv + 15.5*tper} {edge} {edge} {0.5*tper - edge} {tconv})
vqp2 qp2_src 0 pulse(0 {tboost} {tstart + tconv + 0.5*tper} {edge} {edge} {7*tper - edge} {tconv})
vqp2n qp2n_src 0 pulse({vddd} 0 {tstart + tconv + 0.5*tper} {edge} {edge} {7*tper - edge} {tconv})
rqphi1 qphi1_src qphi1 {rphase}
rqphi1n qphi1n_src qphi1_n {rphase}
rqp1e qp1e_src qp1e_h {rphase}
rqp1en qp1en_src qp1e_n {rphase}
rqpr qpr_src qpr_h {rphase}
rqprn qprn_src qpr_n {rphase}
rqp2 qp2_src qp2_h {rphase}
rqp2n qp2n_src qp2_n {rphase}
xqswp outp qa1p qa2p qkn qphi1 qphi1_n qbstp vddd 0 input_switch
xqswn outn qa1n qa2n qkp qphi1 qphi1_n qbstn vddd 0 input_switch
xnext qa1p qa2p qkp qa1n qa2n qkn qinp qinn qoutp qoutn qcmc vcm vcm_b qib
+ qp1e_h qp1e_n qp2_h qp2_n qpr_h qpr_n init_h init_n vdda 0 mdac_core
iqib vdda qib 10u

* A 1 Tohm shunt on every node and a 20 ps step limit carry the run past the phase
* edges where it stopped with "timestep too small" (ss_m40, 250 ns).
.option method=gear reltol=1e-4 rshunt=1e12
.save v(outp) v(outn) v(inp) v(inn) v(cmc) v(qoutp) v(qoutn)

.control
set num_threads=1
tran 5p 453.125n 0 20p
let vout = v(outp) - v(outn)

* residue at E15 and settling over the last half period of each conversion
meas tran r1 find vout at=200n
meas tran h1 find vout at=198.4375n
meas tran r2 find vout at=250n
meas tran h2 find vout at=248.4375n
meas tran r3 find vout at=300n
meas tran h3 find vout at=298.4375n
meas tran r4 find vout at=350n
meas tran h4 find vout at=348.4375n
meas tran r5 find vout at=400n
meas tran h5 find vout at=398.4375n
meas tran r6 find vout at=450n
meas tran h6 find vout at=448.4375n
let err1 = 1e3 * (r1 - 0.1)
echo "residue_error_p050_mv = $&err1"
let err2 = 1e3 * (r2 + 0.1)
echo "residue_error_n050_mv = $&err2"
let err3 = 1e3 * (r3 - 0.2)
echo "residue_error_p100_mv = $&err3"
let err4 = 1e3 * (r4 + 0.2)
echo "residue_error_n100_mv = $&err4"
let err5 = 1e3 * (r5 - 0.9)
echo "residue_error_p450_mv = $&err5"
let err6 = 1e3 * (r6 + 0.9)
echo "residue_error_n450_mv = $&err6"
let settle = 1e3 * max(max(max(abs(r1 - h1), abs(r2 - h2)), max(abs(r3 - h3), abs(r4 - h4))), max(abs(r5 - h5), abs(r6 - h6)))
echo "settling_residual_mv = $&settle"

* gain from a straight-line fit over the small inputs, where the OTA is far from clipping
let sx = 0.05 - 0.05 + 0.10 - 0.10
let sy = r1 + r2 + r3 + r4
let sxy = 0.05 * r1 - 0.05 * r2 + 0.10 * r3 - 0.10 * r4
let sxx = 2 * 0.05 * 0.05 + 2 * 0.10 * 0.10
let slope = (4 * sxy - sx * sy) / (4 * sxx - sx * sx)
let gain_error_pct = 100 * (slope / 2 - 1)
let offset_mv = 1e3 * (sy - slope * sx) / 4
echo "gain_error_pct = $&gain_error_pct"
echo "residue_offset_mv = $&offset_mv"

* output common mode at the last E15 (phi2) and just before the last sampling instant (phi1)
meas tran cm6 find v(outp) at=450n
meas tran cn6 find v(outn) at=450n
let ocm = 1e3 * ((cm6 + cn6) / 2 - 0.70)
echo "output_cm_error_mv = $&ocm"
meas tran cs6 find v(outp) at=424.5n
meas tran ns6 find v(outn) at=424.5n
let scm = 1e3 * ((cs6 + ns6) / 2 - 0.70)
echo "output_cm_error_sampling_mv = $&scm"
.endc
.end
