On-resistance of the capacitor network switches
* Each switch carries a 1 uA test current into its held node, and its resistance is the
* voltage across it over that current (phir: 10 mV across it, see below). The held nodes step together from 0.40 V to
* 1.00 V, and each class takes its worst value over its own node range.
* b2p and b2n are inside the core, so they are reached by their hierarchical names.

.include ../spice/mdac_core.spice

.param vcb=0.55 itest=1u

* supplies and levels
vdda vdda 0 {vdd}
vcm vcm 0 0.70
vlev lev 0 0.70

* phase levels held on or off
vhi hi 0 {vcb + vddd}
vlo lo 0 0
vdh dh 0 {vddd}

* phi1e: unity gain and vcm_b plates of C2
xe a1pe a2pe kpe a1ne a2ne kne inpe inne lev lev cmce vcm lev ibe
+ hi lo lo dh lo dh lo dh vdda 0 mdac_core
ibe vdda ibe 10u
iugp 0 inpe {itest}
iugn 0 inne {itest}
ibtp 0 xe.b2p {itest}
ibtn 0 xe.b2n {itest}
* DC only: nodes left floating by the open switches
rfe1 a1pe vcm 1g
rfe2 a2pe vcm 1g
rfe3 kpe vcm 1g
rfe4 a1ne vcm 1g
rfe5 a2ne vcm 1g
rfe6 kne vcm 1g
rfe7 cmce vcm 1g

* phi2: series association and far plates of Ck
xf lev a2pf kpf lev a2nf knf inpf innf lev lev cmcf vcm lev ibf
+ lo dh hi lo lo dh lo dh vdda 0 mdac_core
ibf vdda ibf 10u
iffp 0 xf.b2p {itest}
iffn 0 xf.b2n {itest}
ifop 0 a2pf {itest}
ifon 0 a2nf {itest}
ikp 0 kpf {itest}
ikn 0 knf {itest}
* DC only: nodes left floating by the open switches
rff1 inpf vcm 1g
rff2 innf vcm 1g
rff3 cmcf vcm 1g

* phir: outputs shorted. The OTA drives both outputs, so the switch current is the
* differential current of the two holding sources less that of a copy with phir open.
xr a1pr a2pr kpr a1nr a2nr knr inpr innr outpr outnr cmcr vcm lev ibr
+ lo dh lo dh hi lo lo dh vdda 0 mdac_core
ibr vdda ibr 10u
vrp outpr levd 0
vrn outnr lev 0
xro a1po a2po kpo a1no a2no kno inpo inno outpo outno cmco vcm lev ibo
+ lo dh lo dh lo dh lo dh vdda 0 mdac_core
ibo vdda ibo 10u
vop outpo levd 0
von outno lev 0
vdel levd lev 10m
* DC only: nodes left floating by the open switches
rfr1 inpr vcm 1g
rfr2 innr vcm 1g
rfr3 cmcr vcm 1g
rfo1 inpo vcm 1g
rfo2 inno vcm 1g
rfo3 cmco vcm 1g
rfra1p a1pr vcm 1g
rfra2p a2pr vcm 1g
rfrkp kpr vcm 1g
rfra1n a1nr vcm 1g
rfra2n a2nr vcm 1g
rfrkn knr vcm 1g
rfoa1p a1po vcm 1g
rfoa2p a2po vcm 1g
rfokp kpo vcm 1g
rfoa1n a1no vcm 1g
rfoa2n a2no vcm 1g
rfokn kno vcm 1g

.control
set num_threads=1
dc vlev 0.4 1.0 0.025
let rug = max(abs(v(inpe) - v(lev)), abs(v(inne) - v(lev))) / 1e-6
let rbt = max(abs(v(xe.b2p) - v(lev)), abs(v(xe.b2n) - v(lev))) / 1e-6
let rk = max(abs(v(kpf) - v(lev)), abs(v(knf) - v(lev))) / 1e-6
let rf = max(abs(v(xf.b2p) - v(lev)), abs(v(xf.b2n) - v(lev))) / 1e-6
let ro = max(abs(v(a2pf) - v(lev)), abs(v(a2nf) - v(lev))) / 1e-6
let rr = 10m / abs((i(vrp) - i(vrn) - i(vop) + i(von)) / 2)

* worst value over each node range: vcm_b and the OTA nodes 0.60 V to 0.80 V (steps 8 to 16),
* the signal plates and outputs 0.425 V to 0.975 V (steps 1 to 23)
let ron_ug_ohm = vecmax(rug[8,16])
let ron_bottom_ohm = max(vecmax(rbt[8,16]), vecmax(rk[8,16]))
let ron_phi2_ohm = max(vecmax(rf[1,23]), vecmax(ro[1,23]))
let ron_reset_ohm = vecmax(rr[8,16])
echo "ron_ug_ohm = $&ron_ug_ohm"
echo "ron_bottom_ohm = $&ron_bottom_ohm"
echo "ron_phi2_ohm = $&ron_phi2_ohm"
echo "ron_reset_ohm = $&ron_reset_ohm"
.endc
.end
