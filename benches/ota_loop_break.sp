OTA loop gain of the MDAC core
* Each loop is broken at the OTA by Tian's double injection: a zero-volt source in
* series and a current source into the returning side, then two .ac runs, one with each
* source driven. The differential loops are broken at the OTA inputs, the common-mode loop
* at the OTA outputs, where the CMFB loop and the one through the series capacitors and the
* tail both pass. mdac_core_split brings the OTA's own nets out for this.
* Every core takes its levels and its OTA current from its own bias block, as in the stage.
* It places the schematic core under test and no sign-off row reads it: the sampling row
* comes from the drawn core's break in scripts/ota_loop.tcl, the amplification and
* common-mode rows from benches/ota_loop.sp. Its operating point converges at tt 27 C,
* ss_m40 -40 C and ff_125 125 C, but not at tt -40 C or tt 125 C.

.include ../spice/mdac_core.spice

.param lbig=1e6

* supply and the bench's own levels
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlo lo 0 0
vdh dh 0 {vddd}

* stage input at vcm plus dv, through 50 ohm; dv steps the input common mode
vdv dv 0 dc 0
evin vin_src 0 vol='v(vcm) + v(dv)'
rin vin_src vin 50

* amplification (phi2) under test
ibiasa vdda ibiasa 10u
xbiasa ibiasa vcm vcm_b vcb iba icphf icplf isrpa isrna vdda 0 bias
ehi hi 0 vol='v(vcb) + vddd'
xa a1pa a2pa kpa a1na a2na kna inpa inna outpa outna cmca vcm vcm_b iba
+ lo dh hi lo lo dh lo dh vdda 0 ota_inpa ota_inna ota_outpa ota_outna b2pa b2na
+ mdac_core_split
xswpa vin a1pa a2pa kna lo dh lo vddd 0 input_switch
xswna vin a1na a2na kpa lo dh lo vddd 0 input_switch
xsrca inpa inna vcm_b 0 dh 0 dh dh 0 0 0 0 0 dh 0 0 0 0 dh isrpa isrna vdda 0 cmrs_source
xcmpha vin vin 0 qha qhna icphf vdda 0 comparator
xcmpla vin vin 0 qla qlna icplf vdda 0 comparator
* breaks: differential at the OTA inputs, common mode at the OTA outputs
vbipa ota_inpa inpa dc 0 ac 0.5
vbina ota_inna inna dc 0 ac 0.5 180
ibipa 0 inpa dc 0 ac 0
ibina 0 inna dc 0 ac 0 180
vbopa outpa ota_outpa dc 0 ac 0.5
vbona outna ota_outna dc 0 ac 0.5
ibopa 0 ota_outpa dc 0 ac 0
ibona 0 ota_outna dc 0 ac 0
* DC only: the floating node F through a1, the OTA inputs at the phi2 input common mode
* 2 vocm + vcm_b - 2 vin with the output common mode as it settles, and cmc at the level
* the switched-capacitor CMFB gives it
la1pa a1pa vin {lbig}
la1na a1na vin {lbig}
espa shpa 0 vol='v(outps) + v(outns) + v(vcm_b) - 2 * v(vin_src) + (v(outpa) - v(outna)) / 2'
esna shna 0 vol='v(outps) + v(outns) + v(vcm_b) - 2 * v(vin_src) - (v(outpa) - v(outna)) / 2'
lfpa shpa inpa {lbig}
lfna shna inna {lbig}
ecma cma 0 vol='vdd + (v(outpa) + v(outna)) / 2 - v(vcm)'
lcma cma cmca {lbig}

* next stage sampling the residue
ebstpn bstpn 0 vol='v(outpa) + vddd'
ebstnn bstnn 0 vol='v(outna) + vddd'
xnswp outpa na1p na2p nkn dh lo bstpn vddd 0 input_switch
xnswn outna na1n na2n nkp dh lo bstnn vddd 0 input_switch
xn na1p na2p nkp na1n na2n nkn ninp ninn noutp noutn ncmc vcm vcm_b ibn
+ hi lo lo dh lo dh lo dh vdda 0 mdac_core
ibn vdda ibn 10u
xnsrc ninp ninn vcm_b 0 dh 0 dh dh 0 0 0 0 0 dh 0 0 0 0 dh isrpn isrnn vdda 0 cmrs_source
iisrpn isrpn 0 10u
iisrnn vdda isrnn 10u
xncmph outpa outna lo nqh nqhn icphn vdda 0 comparator
xncmpl outna outpa lo nql nqln icpln vdda 0 comparator
iicphn vdda icphn 10u
iicpln vdda icpln 10u
* DC only: inputs at the output common mode of the stage under test, which keeps the
* unity-gain OTA out of its dead state
enfp nfp 0 vol='(v(outpa) + v(outna) + v(noutp) - v(noutn)) / 2'
enfn nfn 0 vol='(v(outpa) + v(outna) - v(noutp) + v(noutn)) / 2'
lnfp nfp ninp {lbig}
lnfn nfn ninn {lbig}
ecmn cmn 0 vol='vdd + (v(noutp) + v(noutn)) / 2 - v(vcm)'
lcmn cmn ncmc {lbig}

* amplification with the outputs driven: feedback factor
xc a1pc a2pc kpc a1nc a2nc knc inpc innc outpc outnc cmcc vcm vcm_b ibc
+ lo dh hi lo lo dh lo dh vdda 0 mdac_core
ibc vdda ibc 10u
xswpc vin a1pc a2pc knc lo dh lo vddd 0 input_switch
xswnc vin a1nc a2nc kpc lo dh lo vddd 0 input_switch
xsrcc inpc innc vcm_b 0 dh 0 dh dh 0 0 0 0 0 dh 0 0 0 0 dh isrpc isrnc vdda 0 cmrs_source
iisrpc isrpc 0 10u
iisrnc vdda isrnc 10u
la1pc a1pc vin {lbig}
la1nc a1nc vin {lbig}
espc shpc 0 vol='v(outps) + v(outns) + v(vcm_b) - 2 * v(vin_src) + (v(outpc) - v(outnc)) / 2'
esnc shnc 0 vol='v(outps) + v(outns) + v(vcm_b) - 2 * v(vin_src) - (v(outpc) - v(outnc)) / 2'
lfpc shpc inpc {lbig}
lfnc shnc innc {lbig}
ecmc cmc 0 vol='vdd + (v(outpc) + v(outnc)) / 2 - v(vcm)'
lcmc cmc cmcc {lbig}
vdrp drp 0 dc 0 ac 0.5
vdrn drn 0 dc 0 ac 0.5 180
cdrp drp outpc 1
cdrn drn outnc 1

* sampling (phi1, unity gain) under test, with its own bias block
ibiass vdda ibiass 10u
xbiass ibiass vcms vcm_bs vcbs ibs icphs icpls isrps isrns vdda 0 bias
ebsts bsts 0 vol='v(vin) + vddd'
xs a1ps a2ps kps a1ns a2ns kns inps inns outps outns cmcs vcm vcm_b ibs
+ hi lo lo dh lo dh lo dh vdda 0 ota_inps ota_inns ota_outps ota_outns b2ps b2ns
+ mdac_core_split
xswps vin a1ps a2ps kns dh lo bsts vddd 0 input_switch
xswns vin a1ns a2ns kps dh lo bsts vddd 0 input_switch
xsrcs inps inns vcm_b 0 dh 0 dh dh 0 0 0 0 0 dh 0 0 0 0 dh isrps isrns vdda 0 cmrs_source
xcmphs vin vin 0 qhs qhns icphs vdda 0 comparator
xcmpls vin vin 0 qls qlns icpls vdda 0 comparator
vbips ota_inps inps dc 0 ac 0.5
vbins ota_inns inns dc 0 ac 0.5 180
ibips 0 inps dc 0 ac 0
ibins 0 inns dc 0 ac 0 180
vbops outps ota_outps dc 0 ac 0.5
vbons outns ota_outns dc 0 ac 0.5
ibops 0 ota_outps dc 0 ac 0
ibons 0 ota_outns dc 0 ac 0
* DC only, as for the next stage above
esfp sfp 0 vol='v(vcm) + (v(outps) - v(outns)) / 2'
esfn sfn 0 vol='v(vcm) - (v(outps) - v(outns)) / 2'
lsfp sfp inps {lbig}
lsfn sfn inns {lbig}
ecms cms 0 vol='vdd + (v(outps) + v(outns)) / 2 - v(vcm)'
lcms cms cmcs {lbig}
* next stage amplifying its own residue: its input switches are open
xoswp outps ox ox ox lo dh lo vddd 0 input_switch
xoswn outns ox ox ox lo dh lo vddd 0 input_switch
eox ox 0 vol='v(vcm_b)'
xocmph outps outns lo oqh oqhn icpho vdda 0 comparator
xocmpl outns outps lo oql oqln icplo vdda 0 comparator
iicpho vdda icpho 10u
iicplo vdda icplo 10u

* start every OTA in its working state: the dead state at low common mode is also a
* DC solution
.nodeset v(outpa)=0.67 v(outna)=0.67 v(ota_outpa)=0.67 v(ota_outna)=0.67
.nodeset v(inpa)=0.67 v(inna)=0.67 v(ota_inpa)=0.67 v(ota_inna)=0.67
.nodeset v(outps)=0.67 v(outns)=0.67 v(ota_outps)=0.67 v(ota_outns)=0.67
.nodeset v(inps)=0.67 v(inns)=0.67 v(ota_inps)=0.67 v(ota_inns)=0.67
.nodeset v(outpc)=0.67 v(outnc)=0.67 v(inpc)=0.67 v(innc)=0.67
.nodeset v(noutp)=0.67 v(noutn)=0.67 v(ninp)=0.67 v(ninn)=0.67
.nodeset v(cmca)=1.2 v(cmcs)=1.2 v(cmcc)=1.2 v(ncmc)=1.2

.control
set num_threads=1

* run 1: voltage injection
ac dec 40 1k 3g
let tv_dm = -(v(inpa) - v(inna)) / (v(ota_inpa) - v(ota_inna))
let tv_cm = -(v(ota_outpa) + v(ota_outna)) / (v(outpa) + v(outna))
let tv_ug = -(v(inps) - v(inns)) / (v(ota_inps) - v(ota_inns))
let tv_ucm = -(v(ota_outps) + v(ota_outns)) / (v(outps) + v(outns))
let beta = (v(inpc) - v(innc)) / (v(outpc) - v(outnc))

* run 2: current injection
alter @vbipa[acmag] = 0
alter @vbina[acmag] = 0
alter @vbopa[acmag] = 0
alter @vbona[acmag] = 0
alter @vbips[acmag] = 0
alter @vbins[acmag] = 0
alter @vbops[acmag] = 0
alter @vbons[acmag] = 0
alter @ibipa[acmag] = 0.5
alter @ibina[acmag] = 0.5
alter @ibopa[acmag] = 0.5
alter @ibona[acmag] = 0.5
alter @ibips[acmag] = 0.5
alter @ibins[acmag] = 0.5
alter @ibops[acmag] = 0.5
alter @ibons[acmag] = 0.5
ac dec 40 1k 3g

* return ratios, T = (Tv Ti - 1) / (Tv + Ti + 2), each injection summing to 1
let iy_dm = i(vbina) - i(vbipa)
let iy_cm = -(i(vbopa) + i(vbona))
let iy_ug = i(vbins) - i(vbips)
let iy_ucm = -(i(vbops) + i(vbons))
let ti_dm = (1 - iy_dm) / iy_dm
let ti_cm = (1 - iy_cm) / iy_cm
let ti_ug = (1 - iy_ug) / iy_ug
let ti_ucm = (1 - iy_ucm) / iy_ucm
let tv_dm = ac1.tv_dm
let tv_cm = ac1.tv_cm
let tv_ug = ac1.tv_ug
let tv_ucm = ac1.tv_ucm
let beta = ac1.beta
let tdm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let tcm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
let tug = (tv_ug * ti_ug - 1) / (tv_ug + ti_ug + 2)
let tucm = (tv_ucm * ti_ucm - 1) / (tv_ucm + ti_ucm + 2)
let gain = tdm / beta
let tdm_db = db(tdm)
let tdm_ph = 180 / pi * cph(tdm)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
let tug_db = db(tug)
let tug_ph = 180 / pi * cph(tug)
let tucm_db = db(tucm)
let tucm_ph = 180 / pi * cph(tucm)
let gain_db = db(gain)
let beta_mag = abs(beta)

* crossings and margins, the phase wrapped into (-360, 0]
meas ac f_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph at=f_dm
meas ac f_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=f_cm
meas ac f_ug when tug_db=0 fall=1
meas ac ph_ug find tug_ph at=f_ug
meas ac f_ucm when tucm_db=0 fall=1
meas ac ph_ucm find tucm_ph at=f_ucm
meas ac a0_db find gain_db at=10k
meas ac beta_mid find beta_mag at=f_dm
let phase_margin_deg = 180 + ph_dm - 360 * ceil(ph_dm / 360)
let cm_phase_margin_deg = 180 + ph_cm - 360 * ceil(ph_cm / 360)
let sampling_phase_margin_deg = 180 + ph_ug - 360 * ceil(ph_ug / 360)
let sampling_cm_phase_margin_deg = 180 + ph_ucm - 360 * ceil(ph_ucm / 360)
let ugf_mhz = f_dm / 1e6
let sampling_ugf_mhz = f_ug / 1e6
let cm_ugf_mhz = f_cm / 1e6
let tau_ns = 1e9 / (2 * pi * f_dm)
echo "phase_margin_deg = $&phase_margin_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "sampling_phase_margin_deg = $&sampling_phase_margin_deg"
echo "sampling_cm_phase_margin_deg = $&sampling_cm_phase_margin_deg"
echo "dc_gain_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "sampling_ugf_mhz = $&sampling_ugf_mhz"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "closed_loop_tau_ns = $&tau_ns"
echo "feedback_factor = $&beta_mid"

* levels, output common-mode error and saturation margins (VDS - VDSAT) in phi2, with the
* stage input common mode at vcm + 25 mV, vcm and vcm - 25 mV, which puts the phi2 input
* common mode near vcm_b - 50 mV, vcm_b and vcm_b + 50 mV
save v(vcm) v(vcm_b) v(vcb) v(inpa) v(inna) v(outpa) v(outna) v(outps) v(outns) v(vcms)
save @n.xa.xota.xm1.nsg13_lv_nmos[vds] @n.xa.xota.xm1.nsg13_lv_nmos[vdss]
save @n.xa.xota.xm2.nsg13_lv_nmos[vds] @n.xa.xota.xm2.nsg13_lv_nmos[vdss]
save @n.xa.xota.xm3.nsg13_lv_nmos[vds] @n.xa.xota.xm3.nsg13_lv_nmos[vdss]
save @n.xa.xota.xm4.nsg13_lv_nmos[vds] @n.xa.xota.xm4.nsg13_lv_nmos[vdss]
save @n.xa.xota.xm9.nsg13_lv_nmos[vds] @n.xa.xota.xm9.nsg13_lv_nmos[vdss]
save @n.xa.xota.xm28.nsg13_lv_nmos[vds] @n.xa.xota.xm28.nsg13_lv_nmos[vdss]
save @n.xa.xota.xm5.nsg13_lv_pmos[vds] @n.xa.xota.xm5.nsg13_lv_pmos[vdss]
save @n.xa.xota.xm6.nsg13_lv_pmos[vds] @n.xa.xota.xm6.nsg13_lv_pmos[vdss]
save @n.xa.xota.xm7.nsg13_lv_pmos[vds] @n.xa.xota.xm7.nsg13_lv_pmos[vdss]
save @n.xa.xota.xm8.nsg13_lv_pmos[vds] @n.xa.xota.xm8.nsg13_lv_pmos[vdss]
save @n.xa.xota.xm18.nsg13_lv_nmos[vds] @n.xa.xota.xm18.nsg13_lv_nmos[vdss]
save @n.xa.xota.xm19.nsg13_lv_nmos[vds] @n.xa.xota.xm19.nsg13_lv_nmos[vdss]
save @n.xa.xota.xm20.nsg13_lv_nmos[vds] @n.xa.xota.xm20.nsg13_lv_nmos[vdss]
save @n.xa.xota.xm21.nsg13_lv_nmos[vds] @n.xa.xota.xm21.nsg13_lv_nmos[vdss]
* stage input common mode at vcm - 25 mV and vcm + 25 mV, which puts the phi2 input
* common mode near vcm_b + 50 mV and vcm_b - 50 mV
* Take each point from its own operating point: a dc sweep from vcm redid the operating
* point without the gmin steps that the ac runs converge with, and stopped at tt and ss_m40.
define smaller(a, b) (a + b - abs(a - b)) / 2
op
let vcm_mv = 1e3 * v(vcm)
let vcm_b_mv = 1e3 * v(vcm_b)
let vcb_mv = 1e3 * v(vcb)
let output_cm_error_mv = 1e3 * ((v(outpa) + v(outna)) / 2 - v(vcm))
let output_cm_error_sampling_mv = 1e3 * ((v(outps) + v(outns)) / 2 - v(vcm))
echo "vcm_mv = $&vcm_mv"
echo "vcm_b_mv = $&vcm_b_mv"
echo "vcb_mv = $&vcb_mv"
echo "output_cm_error_mv = $&output_cm_error_mv"
echo "output_cm_error_sampling_mv = $&output_cm_error_sampling_mv"

* low end
alter vdv dc=0.025
op
let m1 = 1e3 * (@n.xa.xota.xm1.nsg13_lv_nmos[vds] - @n.xa.xota.xm1.nsg13_lv_nmos[vdss])
let m2 = 1e3 * (@n.xa.xota.xm2.nsg13_lv_nmos[vds] - @n.xa.xota.xm2.nsg13_lv_nmos[vdss])
let m3 = 1e3 * (@n.xa.xota.xm3.nsg13_lv_nmos[vds] - @n.xa.xota.xm3.nsg13_lv_nmos[vdss])
let m4 = 1e3 * (@n.xa.xota.xm4.nsg13_lv_nmos[vds] - @n.xa.xota.xm4.nsg13_lv_nmos[vdss])
let m9 = 1e3 * (@n.xa.xota.xm9.nsg13_lv_nmos[vds] - @n.xa.xota.xm9.nsg13_lv_nmos[vdss])
let m28 = 1e3 * (@n.xa.xota.xm28.nsg13_lv_nmos[vds] - @n.xa.xota.xm28.nsg13_lv_nmos[vdss])
let m5 = 1e3 * (@n.xa.xota.xm5.nsg13_lv_pmos[vds] - @n.xa.xota.xm5.nsg13_lv_pmos[vdss])
let m6 = 1e3 * (@n.xa.xota.xm6.nsg13_lv_pmos[vds] - @n.xa.xota.xm6.nsg13_lv_pmos[vdss])
let m7 = 1e3 * (@n.xa.xota.xm7.nsg13_lv_pmos[vds] - @n.xa.xota.xm7.nsg13_lv_pmos[vdss])
let m8 = 1e3 * (@n.xa.xota.xm8.nsg13_lv_pmos[vds] - @n.xa.xota.xm8.nsg13_lv_pmos[vdss])
let m18 = 1e3 * (@n.xa.xota.xm18.nsg13_lv_nmos[vds] - @n.xa.xota.xm18.nsg13_lv_nmos[vdss])
let m19 = 1e3 * (@n.xa.xota.xm19.nsg13_lv_nmos[vds] - @n.xa.xota.xm19.nsg13_lv_nmos[vdss])
let m20 = 1e3 * (@n.xa.xota.xm20.nsg13_lv_nmos[vds] - @n.xa.xota.xm20.nsg13_lv_nmos[vdss])
let m21 = 1e3 * (@n.xa.xota.xm21.nsg13_lv_nmos[vds] - @n.xa.xota.xm21.nsg13_lv_nmos[vdss])
let pair = smaller(m1, m2)
let tail = smaller(m9, m28)
let cascode = smaller(m3, m4)
let load = smaller(m5, m6)
let output = smaller(smaller(smaller(m7, m8), smaller(m18, m19)), smaller(m20, m21))
let worst = smaller(smaller(smaller(pair, tail), smaller(cascode, load)), output)
let incm = 1e3 * (v(inpa) + v(inna)) / 2
let cm_error = 1e3 * ((v(outpa) + v(outna)) / 2 - v(vcm))
let phi2_input_cm_low_mv = incm
echo "phi2_input_cm_low_mv = $&phi2_input_cm_low_mv"
let output_cm_error_low_mv = cm_error
echo "output_cm_error_low_mv = $&output_cm_error_low_mv"
let sat_margin_pair_low_mv = pair
echo "sat_margin_pair_low_mv = $&sat_margin_pair_low_mv"
let sat_margin_tail_low_mv = tail
echo "sat_margin_tail_low_mv = $&sat_margin_tail_low_mv"
let sat_margin_cascode_low_mv = cascode
echo "sat_margin_cascode_low_mv = $&sat_margin_cascode_low_mv"
let sat_margin_load_low_mv = load
echo "sat_margin_load_low_mv = $&sat_margin_load_low_mv"
let sat_margin_output_low_mv = output
echo "sat_margin_output_low_mv = $&sat_margin_output_low_mv"
let worst_low = worst
set worst_low = "$&worst_low"

* high end
alter vdv dc=-0.025
op
let m1 = 1e3 * (@n.xa.xota.xm1.nsg13_lv_nmos[vds] - @n.xa.xota.xm1.nsg13_lv_nmos[vdss])
let m2 = 1e3 * (@n.xa.xota.xm2.nsg13_lv_nmos[vds] - @n.xa.xota.xm2.nsg13_lv_nmos[vdss])
let m3 = 1e3 * (@n.xa.xota.xm3.nsg13_lv_nmos[vds] - @n.xa.xota.xm3.nsg13_lv_nmos[vdss])
let m4 = 1e3 * (@n.xa.xota.xm4.nsg13_lv_nmos[vds] - @n.xa.xota.xm4.nsg13_lv_nmos[vdss])
let m9 = 1e3 * (@n.xa.xota.xm9.nsg13_lv_nmos[vds] - @n.xa.xota.xm9.nsg13_lv_nmos[vdss])
let m28 = 1e3 * (@n.xa.xota.xm28.nsg13_lv_nmos[vds] - @n.xa.xota.xm28.nsg13_lv_nmos[vdss])
let m5 = 1e3 * (@n.xa.xota.xm5.nsg13_lv_pmos[vds] - @n.xa.xota.xm5.nsg13_lv_pmos[vdss])
let m6 = 1e3 * (@n.xa.xota.xm6.nsg13_lv_pmos[vds] - @n.xa.xota.xm6.nsg13_lv_pmos[vdss])
let m7 = 1e3 * (@n.xa.xota.xm7.nsg13_lv_pmos[vds] - @n.xa.xota.xm7.nsg13_lv_pmos[vdss])
let m8 = 1e3 * (@n.xa.xota.xm8.nsg13_lv_pmos[vds] - @n.xa.xota.xm8.nsg13_lv_pmos[vdss])
let m18 = 1e3 * (@n.xa.xota.xm18.nsg13_lv_nmos[vds] - @n.xa.xota.xm18.nsg13_lv_nmos[vdss])
let m19 = 1e3 * (@n.xa.xota.xm19.nsg13_lv_nmos[vds] - @n.xa.xota.xm19.nsg13_lv_nmos[vdss])
let m20 = 1e3 * (@n.xa.xota.xm20.nsg13_lv_nmos[vds] - @n.xa.xota.xm20.nsg13_lv_nmos[vdss])
let m21 = 1e3 * (@n.xa.xota.xm21.nsg13_lv_nmos[vds] - @n.xa.xota.xm21.nsg13_lv_nmos[vdss])
let pair = smaller(m1, m2)
let tail = smaller(m9, m28)
let cascode = smaller(m3, m4)
let load = smaller(m5, m6)
let output = smaller(smaller(smaller(m7, m8), smaller(m18, m19)), smaller(m20, m21))
let worst = smaller(smaller(smaller(pair, tail), smaller(cascode, load)), output)
let incm = 1e3 * (v(inpa) + v(inna)) / 2
let cm_error = 1e3 * ((v(outpa) + v(outna)) / 2 - v(vcm))
let phi2_input_cm_high_mv = incm
echo "phi2_input_cm_high_mv = $&phi2_input_cm_high_mv"
let output_cm_error_high_mv = cm_error
echo "output_cm_error_high_mv = $&output_cm_error_high_mv"
let sat_margin_pair_high_mv = pair
echo "sat_margin_pair_high_mv = $&sat_margin_pair_high_mv"
let sat_margin_tail_high_mv = tail
echo "sat_margin_tail_high_mv = $&sat_margin_tail_high_mv"
let sat_margin_cascode_high_mv = cascode
echo "sat_margin_cascode_high_mv = $&sat_margin_cascode_high_mv"
let sat_margin_load_high_mv = load
echo "sat_margin_load_high_mv = $&sat_margin_load_high_mv"
let sat_margin_output_high_mv = output
echo "sat_margin_output_high_mv = $&sat_margin_output_high_mv"
let worst_high = worst
let margin_min = smaller($worst_low, worst_high)
echo "sat_margin_min_mv = $&margin_min"
.endc
.end
