OTA loop gain of the MDAC core in amplification
* scripts/ota_loop.tcl runs this deck with the drawn core in place of the schematic's,
* and breaks the sampling loop itself, at the gates of the input pair.
* The core's ports give no series break, so each loop gain here comes from Blackman's
* relation T = Zdead/Zloop - 1 at a node that every loop of its kind passes through.
* Differential: the impedance across the OTA inputs, dead when the outputs are held at
* AC ground (the OTA output impedance is far below that of the network near crossover).
* Common mode: the impedance at the outputs, dead when cmc and the inputs are held at AC
* ground. It takes both common-mode loops at once, the CMFB and the positive one through
* the tail and the series capacitors; cmc alone would miss the second. Holding those
* nodes also hangs the series and CMFB capacitors on the outputs, so the common-mode
* loop gain reads somewhat low near crossover.

.include ../spice/mdac_core.spice
* the split core's blocks, which the drawn core's extraction does not define
.include ../build/netlist/ota.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/capnet.spice

.param vcb=0.55 vcmv=0.70 vcmbv=0.70 vincm=0.70 lbig=1e6
* 1 Tohm from each node to ground: without it the operating point at tt and -40 C
* stayed in gmin stepping for over 30 minutes; a run there that reached it without
* (itl1=1000) gave the same loop figures
.option rshunt=1e12

* supplies and levels
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 {vcmv}
vcmb vcm_b 0 {vcmbv}

* phase levels held for the AC analysis
vhi hi 0 {vcb + vddd}
vlo lo 0 0
vdh dh 0 {vddd}

* stage input at its common mode through 50 ohm
vin vin_src 0 {vincm}
rin vin_src vin 50

* amplification, working loop, next stage attached
* the split core, whose inner nets the saturation figures read (mdac_core may be
* an extraction without them)
xa a1pa a2pa kpa a1na a2na kna inpa inna outpa outna cmca vcm vcm_b iba
+ lo dh hi lo lo dh lo dh vdda 0 inpa inna outpa outna b2pa b2na mdac_core_split
iba vdda iba 10u
xswpa vin a1pa a2pa kna lo dh lo vddd 0 input_switch
xswna vin a1na a2na kpa lo dh lo vddd 0 input_switch
* DC only: the floating node F through a1, and the OTA inputs at the phi2 input common
* mode of the chosen stage input common mode with unity differential feedback. The input
* common mode is held apart from the outputs, so the OTA cannot start in its dead state.
* The switched-capacitor CMFB has no DC path either: cmc gets the level it settles to.
la1pa a1pa vin {lbig}
la1na a1na vin {lbig}
espa shpa 0 vol='2 * vcmv + vcmbv - 2 * v(vin_src) + (v(outpa) - v(outna)) / 2'
esna shna 0 vol='2 * vcmv + vcmbv - 2 * v(vin_src) - (v(outpa) - v(outna)) / 2'
lfpa shpa inpa {lbig}
lfna shna inna {lbig}
ecma cma 0 vol='vdd + (v(outpa) + v(outna)) / 2 - vcmv'
lcma cma cmca {lbig}
* test currents
iinpa 0 inpa dc 0 ac 0.5
iinna 0 inna dc 0 ac -0.5
iopa 0 outpa dc 0 ac 0.5
ioma 0 outna dc 0 ac 0.5

* next stage in its sampling phase
xnswp outpa na1p na2p nkn dh lo nbstp vddd 0 input_switch
xnswn outna na1n na2n nkp dh lo nbstn vddd 0 input_switch
vnbstp nbstp 0 {vcmv + vddd}
vnbstn nbstn 0 {vcmv + vddd}
xn na1p na2p nkp na1n na2n nkn ninp ninn noutp noutn ncmc vcm vcm_b nib
+ hi lo lo dh lo dh lo dh vdda 0 mdac_core
inib vdda nib 10u
esnp shnp 0 vol='vcmv + (v(noutp) - v(noutn)) / 2'
esnn shnn 0 vol='vcmv - (v(noutp) - v(noutn)) / 2'
lfnp shnp ninp {lbig}
lfnn shnn ninn {lbig}
ecmn cmn 0 vol='vdd + (v(noutp) + v(noutn)) / 2 - vcmv'
lcmn cmn ncmc {lbig}
xncmph outpa outna lo nqh nqhn nibh vdda 0 comparator
xncmpl outna outpa lo nql nqln nibl vdda 0 comparator
inibh vdda nibh 10u
inibl vdda nibl 10u

* amplification, cmc and the inputs held at AC ground, next stage attached
xd a1pd a2pd kpd a1nd a2nd knd inpd innd outpd outnd cmcd vcm vcm_b ibd
+ lo dh hi lo lo dh lo dh vdda 0 mdac_core
ibd vdda ibd 10u
xswpd vin a1pd a2pd knd lo dh lo vddd 0 input_switch
xswnd vin a1nd a2nd kpd lo dh lo vddd 0 input_switch
* DC only, as above
la1pd a1pd vin {lbig}
la1nd a1nd vin {lbig}
espd shpd 0 vol='2 * vcmv + vcmbv - 2 * v(vin_src) + (v(outpd) - v(outnd)) / 2'
esnd shnd 0 vol='2 * vcmv + vcmbv - 2 * v(vin_src) - (v(outpd) - v(outnd)) / 2'
lfpd shpd inpd {lbig}
lfnd shnd innd {lbig}
ecmd cmd 0 vol='vdd + (v(outpd) + v(outnd)) / 2 - vcmv'
lcmd cmd cmcd {lbig}
* controlling nodes held, test currents
cgcd cmcd 0 1
cgpd inpd 0 1
cgnd innd 0 1
iopd 0 outpd dc 0 ac 0.5
iomd 0 outnd dc 0 ac 0.5

* its next stage
xdnswp outpd dna1p dna2p dnkn dh lo dnbstp vddd 0 input_switch
xdnswn outnd dna1n dna2n dnkp dh lo dnbstn vddd 0 input_switch
vdnbstp dnbstp 0 {vcmv + vddd}
vdnbstn dnbstn 0 {vcmv + vddd}
xdn dna1p dna2p dnkp dna1n dna2n dnkn dninp dninn dnoutp dnoutn dncmc vcm vcm_b dnib
+ hi lo lo dh lo dh lo dh vdda 0 mdac_core
idnib vdda dnib 10u
edsnp dshnp 0 vol='vcmv + (v(dnoutp) - v(dnoutn)) / 2'
edsnn dshnn 0 vol='vcmv - (v(dnoutp) - v(dnoutn)) / 2'
ldfnp dshnp dninp {lbig}
ldfnn dshnn dninn {lbig}
edcmn dcmn 0 vol='vdd + (v(dnoutp) + v(dnoutn)) / 2 - vcmv'
ldcmn dcmn dncmc {lbig}
xdncmph outpd outnd lo dnqh dnqhn dnibh vdda 0 comparator
xdncmpl outnd outpd lo dnql dnqln dnibl vdda 0 comparator
idnibh vdda dnibh 10u
idnibl vdda dnibl 10u

* amplification, outputs at AC ground
xb a1pb a2pb kpb a1nb a2nb knb inpb innb outpb outnb cmcb vcm vcm_b ibb
+ lo dh hi lo lo dh lo dh vdda 0 mdac_core
ibb vdda ibb 10u
xswpb vin a1pb a2pb knb lo dh lo vddd 0 input_switch
xswnb vin a1nb a2nb kpb lo dh lo vddd 0 input_switch
la1pb a1pb vin {lbig}
la1nb a1nb vin {lbig}
espb shpb 0 vol='2 * vcmv + vcmbv - 2 * v(vin_src) + (v(outpb) - v(outnb)) / 2'
esnb shnb 0 vol='2 * vcmv + vcmbv - 2 * v(vin_src) - (v(outpb) - v(outnb)) / 2'
lfpb shpb inpb {lbig}
lfnb shnb innb {lbig}
ecmb cmb 0 vol='vdd + (v(outpb) + v(outnb)) / 2 - vcmv'
lcmb cmb cmcb {lbig}
cgpb outpb 0 1
cgnb outnb 0 1
iinpb 0 inpb dc 0 ac 0.5
iinnb 0 innb dc 0 ac -0.5

* amplification, outputs driven: feedback factor
xc a1pc a2pc kpc a1nc a2nc knc inpc innc outpc outnc cmcc vcm vcm_b ibc
+ lo dh hi lo lo dh lo dh vdda 0 mdac_core
ibc vdda ibc 10u
xswpc vin a1pc a2pc knc lo dh lo vddd 0 input_switch
xswnc vin a1nc a2nc kpc lo dh lo vddd 0 input_switch
la1pc a1pc vin {lbig}
la1nc a1nc vin {lbig}
espc shpc 0 vol='2 * vcmv + vcmbv - 2 * v(vin_src) + (v(outpc) - v(outnc)) / 2'
esnc shnc 0 vol='2 * vcmv + vcmbv - 2 * v(vin_src) - (v(outpc) - v(outnc)) / 2'
lfpc shpc inpc {lbig}
lfnc shnc innc {lbig}
ecmc cmc 0 vol='vdd + (v(outpc) + v(outnc)) / 2 - vcmv'
lcmc cmc cmcc {lbig}
vdrp drp 0 dc 0 ac 0.5
vdrn drn 0 dc 0 ac -0.5
cdrp drp outpc 1
cdrn drn outnc 1

* start every OTA in its working state: the dead state at low common mode also solves
* the DC equations, and without these the operating point at ff_125 and -40 C fell back
* to a transient operating point that ran for more than 10 minutes
.nodeset v(outpa)=0.7 v(outna)=0.7 v(inpa)=0.7 v(inna)=0.7 v(cmca)=1.2
.nodeset v(outpb)=0.7 v(outnb)=0.7 v(inpb)=0.7 v(innb)=0.7 v(cmcb)=1.2
.nodeset v(outpc)=0.7 v(outnc)=0.7 v(inpc)=0.7 v(innc)=0.7 v(cmcc)=1.2
.nodeset v(outpd)=0.7 v(outnd)=0.7 v(inpd)=0.7 v(innd)=0.7 v(cmcd)=1.2
.nodeset v(noutp)=0.7 v(noutn)=0.7 v(ninp)=0.7 v(ninn)=0.7 v(ncmc)=1.2
.nodeset v(dnoutp)=0.7 v(dnoutn)=0.7 v(dninp)=0.7 v(dninn)=0.7 v(dncmc)=1.2

.control
set num_threads=1

* loop gains
ac dec 40 1k 3g
let tdm = (v(inpb) - v(innb)) / (v(inpa) - v(inna)) - 1
let tcm = (v(outpd) + v(outnd)) / (v(outpa) + v(outna)) - 1
let beta = (v(inpc) - v(innc)) / (v(outpc) - v(outnc))
let gain = tdm / beta
let tdm_db = db(tdm)
let tdm_ph = 180 / pi * cph(tdm)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
let gain_db = db(gain)
let beta_mag = abs(beta)
meas ac f_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph at=f_dm
meas ac f_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=f_cm
meas ac a0_db find gain_db at=10k
meas ac beta_mid find beta_mag at=f_dm
* margins from the phase wrapped into (-360, 0]
let phase_margin_deg = 180 + ph_dm - 360 * ceil(ph_dm / 360)
let cm_phase_margin_deg = 180 + ph_cm - 360 * ceil(ph_cm / 360)
let ugf_mhz = f_dm / 1e6
let tau_ns = 1e9 / (2 * pi * f_dm)
echo "phase_margin_deg = $&phase_margin_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "dc_gain_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "closed_loop_tau_ns = $&tau_ns"
echo "feedback_factor = $&beta_mid"

* saturation margins (VDS - VDSAT) in phi2, with the stage input common mode at vcm - 25 mV
* and at vcm + 25 mV, each from an operating point of its own: a dc sweep takes its first
* point without the dynamic gmin steps that the operating point converges with, and at
* -40 C it fell back to a transient operating point that ran for more than 15 minutes
save all @n.xa.xota.xm1.nsg13_lv_nmos[vds] @n.xa.xota.xm1.nsg13_lv_nmos[vdss] @n.xa.xota.xm2.nsg13_lv_nmos[vds] @n.xa.xota.xm2.nsg13_lv_nmos[vdss] @n.xa.xota.xm3.nsg13_lv_nmos[vds] @n.xa.xota.xm3.nsg13_lv_nmos[vdss] @n.xa.xota.xm4.nsg13_lv_nmos[vds] @n.xa.xota.xm4.nsg13_lv_nmos[vdss] @n.xa.xota.xm9.nsg13_lv_nmos[vds] @n.xa.xota.xm9.nsg13_lv_nmos[vdss] @n.xa.xota.xm28.nsg13_lv_nmos[vds] @n.xa.xota.xm28.nsg13_lv_nmos[vdss]
save @n.xa.xota.xm20.nsg13_lv_nmos[vds] @n.xa.xota.xm20.nsg13_lv_nmos[vdss] @n.xa.xota.xm21.nsg13_lv_nmos[vds] @n.xa.xota.xm21.nsg13_lv_nmos[vdss] @n.xa.xota.xm18.nsg13_lv_nmos[vds] @n.xa.xota.xm18.nsg13_lv_nmos[vdss] @n.xa.xota.xm19.nsg13_lv_nmos[vds] @n.xa.xota.xm19.nsg13_lv_nmos[vdss] @n.xa.xota.xm7.nsg13_lv_pmos[vds] @n.xa.xota.xm7.nsg13_lv_pmos[vdss] @n.xa.xota.xm8.nsg13_lv_pmos[vds] @n.xa.xota.xm8.nsg13_lv_pmos[vdss]

alter vin dc=0.675
op
let pair = 1e3 * min(min(@n.xa.xota.xm1.nsg13_lv_nmos[vds] - @n.xa.xota.xm1.nsg13_lv_nmos[vdss], @n.xa.xota.xm2.nsg13_lv_nmos[vds] - @n.xa.xota.xm2.nsg13_lv_nmos[vdss]), min(@n.xa.xota.xm3.nsg13_lv_nmos[vds] - @n.xa.xota.xm3.nsg13_lv_nmos[vdss], @n.xa.xota.xm4.nsg13_lv_nmos[vds] - @n.xa.xota.xm4.nsg13_lv_nmos[vdss]))
let tail = 1e3 * min(@n.xa.xota.xm9.nsg13_lv_nmos[vds] - @n.xa.xota.xm9.nsg13_lv_nmos[vdss], @n.xa.xota.xm28.nsg13_lv_nmos[vds] - @n.xa.xota.xm28.nsg13_lv_nmos[vdss])
let outp = 1e3 * min(@n.xa.xota.xm7.nsg13_lv_pmos[vds] - @n.xa.xota.xm7.nsg13_lv_pmos[vdss], @n.xa.xota.xm8.nsg13_lv_pmos[vds] - @n.xa.xota.xm8.nsg13_lv_pmos[vdss])
let outn = 1e3 * min(min(@n.xa.xota.xm20.nsg13_lv_nmos[vds] - @n.xa.xota.xm20.nsg13_lv_nmos[vdss], @n.xa.xota.xm21.nsg13_lv_nmos[vds] - @n.xa.xota.xm21.nsg13_lv_nmos[vdss]), min(@n.xa.xota.xm18.nsg13_lv_nmos[vds] - @n.xa.xota.xm18.nsg13_lv_nmos[vdss], @n.xa.xota.xm19.nsg13_lv_nmos[vds] - @n.xa.xota.xm19.nsg13_lv_nmos[vdss]))
let output = min(outp, outn)
echo "sat_margin_pair_low_mv = $&pair"
echo "sat_margin_tail_low_mv = $&tail"
echo "sat_margin_output_low_mv = $&output"
let low_min = min(pair, min(tail, output))
set low_min = "$&low_min"

alter vin dc=0.725
op
let pair = 1e3 * min(min(@n.xa.xota.xm1.nsg13_lv_nmos[vds] - @n.xa.xota.xm1.nsg13_lv_nmos[vdss], @n.xa.xota.xm2.nsg13_lv_nmos[vds] - @n.xa.xota.xm2.nsg13_lv_nmos[vdss]), min(@n.xa.xota.xm3.nsg13_lv_nmos[vds] - @n.xa.xota.xm3.nsg13_lv_nmos[vdss], @n.xa.xota.xm4.nsg13_lv_nmos[vds] - @n.xa.xota.xm4.nsg13_lv_nmos[vdss]))
let tail = 1e3 * min(@n.xa.xota.xm9.nsg13_lv_nmos[vds] - @n.xa.xota.xm9.nsg13_lv_nmos[vdss], @n.xa.xota.xm28.nsg13_lv_nmos[vds] - @n.xa.xota.xm28.nsg13_lv_nmos[vdss])
let outp = 1e3 * min(@n.xa.xota.xm7.nsg13_lv_pmos[vds] - @n.xa.xota.xm7.nsg13_lv_pmos[vdss], @n.xa.xota.xm8.nsg13_lv_pmos[vds] - @n.xa.xota.xm8.nsg13_lv_pmos[vdss])
let outn = 1e3 * min(min(@n.xa.xota.xm20.nsg13_lv_nmos[vds] - @n.xa.xota.xm20.nsg13_lv_nmos[vdss], @n.xa.xota.xm21.nsg13_lv_nmos[vds] - @n.xa.xota.xm21.nsg13_lv_nmos[vdss]), min(@n.xa.xota.xm18.nsg13_lv_nmos[vds] - @n.xa.xota.xm18.nsg13_lv_nmos[vdss], @n.xa.xota.xm19.nsg13_lv_nmos[vds] - @n.xa.xota.xm19.nsg13_lv_nmos[vdss]))
let output = min(outp, outn)
echo "sat_margin_pair_high_mv = $&pair"
echo "sat_margin_tail_high_mv = $&tail"
echo "sat_margin_output_high_mv = $&output"
let margin_min = min($low_min, min(pair, min(tail, output)))
echo "sat_margin_min_mv = $&margin_min"
.endc
.end
