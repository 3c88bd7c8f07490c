* MDAC core

.subckt mdac_core a1p a2p kp a1n a2n kn inp inn outp outn cmc vcm vcm_b ib
+ p1e_h p1e_n p2_h p2_n pr_h pr_n init_h init_n vdda vss
xsplit a1p a2p kp a1n a2n kn inp inn outp outn cmc vcm vcm_b ib
+ p1e_h p1e_n p2_h p2_n pr_h pr_n init_h init_n vdda vss
+ inp inn outp outn b2p b2n mdac_core_split
.ends mdac_core

* The core with the OTA's own input and output nets brought out apart from the
* network's, so that ota_loop can break each loop at the OTA. mdac_core joins
* them by name, which adds no element.
.subckt mdac_core_split a1p a2p kp a1n a2n kn inp inn outp outn cmc vcm vcm_b ib
+ p1e_h p1e_n p2_h p2_n pr_h pr_n init_h init_n vdda vss
+ ota_inp ota_inn ota_outp ota_outn b2p b2n

xota ota_inp ota_inn ota_outp ota_outn cmc ib vdda vss init_h init_n ota
xcmfb outp outn cmc vcm p1e_h p1e_n p2_h p2_n init_h init_n vdda vss cmfb
xcap a1p a2p b2p kp a1n a2n b2n kn inp inn outp outn vcm_b
+ p1e_h p1e_n p2_h p2_n pr_h pr_n vss capnet

* tie the OTA inputs to vcm during init, against the unity-gain switch
xinitp inp init_h vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xinitn inn init_h vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* PMOS beside each tie: init comes at the logic level, not boosted, so the
* ties conduct from power-up on
xinitpp inp init_n vcm vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xinitpn inn init_n vcm vdda sg13_lv_pmos w=4u l=0.13u ng=1 m=1


* estimated wire loads and MIM bottom plates, removed when the core is drawn
xwfp b2p vss cparasitic c=2f
xwfn b2n vss cparasitic c=2f
xwap a1p vss cparasitic c=6f
xwan a1n vss cparasitic c=6f
xwbp a2p vss cparasitic c=4f
xwbn a2n vss cparasitic c=4f
xwip inp vss cparasitic c=4f
xwin inn vss cparasitic c=4f
xwop outp vss cparasitic c=8f
xwon outn vss cparasitic c=8f
xwkp kp vss cparasitic c=1f
xwkn kn vss cparasitic c=1f
.ends mdac_core_split
