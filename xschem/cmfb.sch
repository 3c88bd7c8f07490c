v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor CMFB} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=outn}
C {opin.sym} -300 80 0 0 {name=p3 lab=cmc}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vcm}
C {ipin.sym} -300 160 0 0 {name=p5 lab=p1e_h}
C {ipin.sym} -300 200 0 0 {name=p6 lab=p1e_n}
C {ipin.sym} -300 240 0 0 {name=p7 lab=p2_h}
C {ipin.sym} -300 280 0 0 {name=p8 lab=p2_n}
C {ipin.sym} -300 320 0 0 {name=p9 lab=init_h}
C {ipin.sym} -300 360 0 0 {name=p10 lab=init_n}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vdda}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=cmc}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=sp}
T {100 fF, top plate on cmc} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C2 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 1 {name=l3 lab=cmc}
C {lab_pin.sym} 0 190 0 1 {name=l4 lab=sn}
T {100 fF} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C3 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l5 lab=ysp}
C {lab_pin.sym} 0 350 0 1 {name=l6 lab=xsp}
T {100 fF: refreshed across vcm and vdda, halves the error each conversion} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 480 0 0 {name=C4 model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 1 {name=l7 lab=ysn}
C {lab_pin.sym} 0 510 0 1 {name=l8 lab=xsn}
T {100 fF: refreshed across vcm and vdda, halves the error each conversion} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l9 lab=xsp}
C {lab_pin.sym} -20 640 0 0 {name=l10 lab=p1e_h}
C {lab_pin.sym} 20 670 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} 20 640 0 1 {name=l12 lab=vss}
T {boosted, node at vcm} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l13 lab=ysp}
C {lab_pin.sym} -20 800 0 0 {name=l14 lab=p1e_n}
C {lab_pin.sym} 20 770 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 20 800 0 1 {name=l16 lab=vdda}
T {node near vdda} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l17 lab=xsp}
C {lab_pin.sym} -20 960 0 0 {name=l18 lab=p2_h}
C {lab_pin.sym} 20 990 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 20 960 0 1 {name=l20 lab=vss}
T {output side} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l21 lab=xsp}
C {lab_pin.sym} -20 1120 0 0 {name=l22 lab=p2_n}
C {lab_pin.sym} 20 1090 0 1 {name=l23 lab=outp}
C {lab_pin.sym} 20 1120 0 1 {name=l24 lab=vdda}
T {PMOS beside it for high outputs} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l25 lab=ysp}
C {lab_pin.sym} -20 1280 0 0 {name=l26 lab=p2_n}
C {lab_pin.sym} 20 1250 0 1 {name=l27 lab=cmc}
C {lab_pin.sym} 20 1280 0 1 {name=l28 lab=vdda}
T {node near vdda} 60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l29 lab=xsp}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=init_h}
C {lab_pin.sym} 420 30 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=vss}
T {preset} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l33 lab=ysp}
C {lab_pin.sym} 380 160 0 0 {name=l34 lab=init_n}
C {lab_pin.sym} 420 130 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 420 160 0 1 {name=l36 lab=vdda}
T {preset} 460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l37 lab=xsn}
C {lab_pin.sym} 380 320 0 0 {name=l38 lab=p1e_h}
C {lab_pin.sym} 420 350 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 420 320 0 1 {name=l40 lab=vss}
T {boosted, node at vcm} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 510 0 1 {name=l41 lab=ysn}
C {lab_pin.sym} 380 480 0 0 {name=l42 lab=p1e_n}
C {lab_pin.sym} 420 450 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 420 480 0 1 {name=l44 lab=vdda}
T {node near vdda} 460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l45 lab=xsn}
C {lab_pin.sym} 380 640 0 0 {name=l46 lab=p2_h}
C {lab_pin.sym} 420 670 0 1 {name=l47 lab=outn}
C {lab_pin.sym} 420 640 0 1 {name=l48 lab=vss}
T {output side} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l49 lab=xsn}
C {lab_pin.sym} 380 800 0 0 {name=l50 lab=p2_n}
C {lab_pin.sym} 420 770 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 420 800 0 1 {name=l52 lab=vdda}
T {PMOS beside it for high outputs} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 960 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l53 lab=ysn}
C {lab_pin.sym} 380 960 0 0 {name=l54 lab=p2_n}
C {lab_pin.sym} 420 930 0 1 {name=l55 lab=cmc}
C {lab_pin.sym} 420 960 0 1 {name=l56 lab=vdda}
T {node near vdda} 460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l57 lab=xsn}
C {lab_pin.sym} 380 1120 0 0 {name=l58 lab=init_h}
C {lab_pin.sym} 420 1150 0 1 {name=l59 lab=vcm}
C {lab_pin.sym} 420 1120 0 1 {name=l60 lab=vss}
T {preset} 460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1280 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1310 0 1 {name=l61 lab=ysn}
C {lab_pin.sym} 380 1280 0 0 {name=l62 lab=init_n}
C {lab_pin.sym} 420 1250 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 420 1280 0 1 {name=l64 lab=vdda}
T {preset} 460 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l65 lab=cmc}
C {lab_pin.sym} 780 0 0 0 {name=l66 lab=init_n}
C {lab_pin.sym} 820 -30 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 820 0 0 1 {name=l68 lab=vdda}
T {cmc to vdda: error amplifier balanced} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=M22 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l69 lab=sp}
C {lab_pin.sym} 780 160 0 0 {name=l70 lab=init_h}
C {lab_pin.sym} 820 190 0 1 {name=l71 lab=vcm}
C {lab_pin.sym} 820 160 0 1 {name=l72 lab=vss}
T {presets the sense cap to vcm} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l73 lab=sn}
C {lab_pin.sym} 780 320 0 0 {name=l74 lab=init_h}
C {lab_pin.sym} 820 350 0 1 {name=l75 lab=vcm}
C {lab_pin.sym} 820 320 0 1 {name=l76 lab=vss}
T {wide} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l77 lab=xsp}
C {lab_pin.sym} 1380 0 0 0 {name=l78 lab=init_n}
C {lab_pin.sym} 1420 30 0 1 {name=l79 lab=vcm}
C {lab_pin.sym} 1420 0 0 1 {name=l80 lab=vdda}
T {beside M6: init is not boosted} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 160 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l81 lab=xsn}
C {lab_pin.sym} 1380 160 0 0 {name=l82 lab=init_n}
C {lab_pin.sym} 1420 190 0 1 {name=l83 lab=vcm}
C {lab_pin.sym} 1420 160 0 1 {name=l84 lab=vdda}
T {beside M16} 1460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=M26 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l85 lab=sp}
C {lab_pin.sym} 1380 320 0 0 {name=l86 lab=init_n}
C {lab_pin.sym} 1420 350 0 1 {name=l87 lab=vcm}
C {lab_pin.sym} 1420 320 0 1 {name=l88 lab=vdda}
T {beside M22, 2x for hole mobility} 1460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=M27 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 450 0 1 {name=l89 lab=sn}
C {lab_pin.sym} 1380 480 0 0 {name=l90 lab=init_n}
C {lab_pin.sym} 1420 510 0 1 {name=l91 lab=vcm}
C {lab_pin.sym} 1420 480 0 1 {name=l92 lab=vdda}
T {beside M23} 1460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l93 lab=sp}
C {lab_pin.sym} 1980 0 0 0 {name=l94 lab=init_n}
C {lab_pin.sym} 2020 30 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 2020 0 0 1 {name=l96 lab=vss}
T {sense cap off the output during init, so the OTA need not be overdriven} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 160 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l97 lab=sp}
C {lab_pin.sym} 1980 160 0 0 {name=l98 lab=init_h}
C {lab_pin.sym} 2020 190 0 1 {name=l99 lab=outp}
C {lab_pin.sym} 2020 160 0 1 {name=l100 lab=vdda}
T {2u/4u: 2 kohm with 100 fF is far above the loop} 2060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l101 lab=sn}
C {lab_pin.sym} 1980 320 0 0 {name=l102 lab=init_n}
C {lab_pin.sym} 2020 350 0 1 {name=l103 lab=outn}
C {lab_pin.sym} 2020 320 0 1 {name=l104 lab=vss}
T {as M28} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 480 0 0 {name=M31 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l105 lab=sn}
C {lab_pin.sym} 1980 480 0 0 {name=l106 lab=init_h}
C {lab_pin.sym} 2020 510 0 1 {name=l107 lab=outn}
C {lab_pin.sym} 2020 480 0 1 {name=l108 lab=vdda}
T {as M29} 2060 470 0 0 0.2 0.2 {}
