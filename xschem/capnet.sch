v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Series capacitor network} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=a1p}
C {iopin.sym} -300 40 0 0 {name=p2 lab=a2p}
C {iopin.sym} -300 80 0 0 {name=p3 lab=b2p}
C {iopin.sym} -300 120 0 0 {name=p4 lab=kp}
C {iopin.sym} -300 160 0 0 {name=p5 lab=a1n}
C {iopin.sym} -300 200 0 0 {name=p6 lab=a2n}
C {iopin.sym} -300 240 0 0 {name=p7 lab=b2n}
C {iopin.sym} -300 280 0 0 {name=p8 lab=kn}
C {iopin.sym} -300 320 0 0 {name=p9 lab=inp}
C {iopin.sym} -300 360 0 0 {name=p10 lab=inn}
C {iopin.sym} -300 400 0 0 {name=p11 lab=outp}
C {iopin.sym} -300 440 0 0 {name=p12 lab=outn}
C {ipin.sym} -300 480 0 0 {name=p13 lab=vcm_b}
C {ipin.sym} -300 520 0 0 {name=p14 lab=p1e_h}
C {ipin.sym} -300 560 0 0 {name=p15 lab=p1e_n}
C {ipin.sym} -300 600 0 0 {name=p16 lab=p2_h}
C {ipin.sym} -300 640 0 0 {name=p17 lab=p2_n}
C {ipin.sym} -300 680 0 0 {name=p18 lab=pr_h}
C {ipin.sym} -300 720 0 0 {name=p19 lab=pr_n}
C {iopin.sym} -300 760 0 0 {name=p20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=12.9u l=12.9u m=4 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=a1p}
T {C1 1 pF as four 250 fF units, top plate on the OTA input} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C2 model=cap_cmim w=12.9u l=12.9u m=4 spiceprefix=X}
C {lab_pin.sym} 0 130 0 1 {name=l3 lab=b2p}
C {lab_pin.sym} 0 190 0 1 {name=l4 lab=a2p}
T {C2 1 pF as four 250 fF units, top plate faces F} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C3 model=cap_cmim w=2.65u l=2.65u m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l5 lab=a1p}
C {lab_pin.sym} 0 350 0 1 {name=l6 lab=kp}
T {Ck 11.0 fF: zero Y-mode gain error on the extracted core (core_step, tt)} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l7 lab=inp}
C {lab_pin.sym} -20 480 0 0 {name=l8 lab=p1e_h}
C {lab_pin.sym} 20 510 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 20 480 0 1 {name=l10 lab=vss}
T {unity gain: 1.2 kohm at ss_m40 over 0.6 V to 0.8 V} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l11 lab=b2p}
C {lab_pin.sym} -20 640 0 0 {name=l12 lab=p1e_h}
C {lab_pin.sym} 20 670 0 1 {name=l13 lab=vcm_b}
C {lab_pin.sym} 20 640 0 1 {name=l14 lab=vss}
T {1.2 kohm at ss_m40 into 1 pF; its junction loads F} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l15 lab=b2p}
C {lab_pin.sym} -20 800 0 0 {name=l16 lab=p2_h}
C {lab_pin.sym} 20 830 0 1 {name=l17 lab=a1p}
C {lab_pin.sym} 20 800 0 1 {name=l18 lab=vss}
T {in the loop: 0.16 kohm at ss_m40 over 0.43 V to 0.98 V; b2 on the shared drain} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=M4 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l19 lab=b2p}
C {lab_pin.sym} -20 960 0 0 {name=l20 lab=p2_n}
C {lab_pin.sym} 20 930 0 1 {name=l21 lab=a1p}
C {lab_pin.sym} 20 960 0 1 {name=l22 lab=a1p}
T {well on a1, which holds still in phi2; two fingers, b2 on the shared drain} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l23 lab=a2p}
C {lab_pin.sym} -20 1120 0 0 {name=l24 lab=p2_h}
C {lab_pin.sym} 20 1150 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 20 1120 0 1 {name=l26 lab=vss}
T {in the loop} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=M6 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 1 {name=l27 lab=a2p}
C {lab_pin.sym} -20 1280 0 0 {name=l28 lab=p2_n}
C {lab_pin.sym} 20 1250 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 20 1280 0 1 {name=l30 lab=outp}
T {well on the output} 60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l31 lab=kp}
C {lab_pin.sym} 380 0 0 0 {name=l32 lab=p2_h}
C {lab_pin.sym} 420 30 0 1 {name=l33 lab=vcm_b}
C {lab_pin.sym} 420 0 0 1 {name=l34 lab=vss}
T {Ck far plate to vcm_b, 1.2 kohm} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 160 0 0 {name=C11 model=cap_cmim w=12.9u l=12.9u m=4 spiceprefix=X}
C {lab_pin.sym} 400 130 0 1 {name=l35 lab=inn}
C {lab_pin.sym} 400 190 0 1 {name=l36 lab=a1n}
T {C1 1 pF as four 250 fF units, top plate on the OTA input} 460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 320 0 0 {name=C12 model=cap_cmim w=12.9u l=12.9u m=4 spiceprefix=X}
C {lab_pin.sym} 400 290 0 1 {name=l37 lab=b2n}
C {lab_pin.sym} 400 350 0 1 {name=l38 lab=a2n}
T {C2 1 pF as four 250 fF units, top plate faces F} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 480 0 0 {name=C13 model=cap_cmim w=2.65u l=2.65u m=1 spiceprefix=X}
C {lab_pin.sym} 400 450 0 1 {name=l39 lab=a1n}
C {lab_pin.sym} 400 510 0 1 {name=l40 lab=kn}
T {Ck 11.0 fF: zero Y-mode gain error on the extracted core (core_step, tt)} 460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=M11 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l41 lab=inn}
C {lab_pin.sym} 380 640 0 0 {name=l42 lab=p1e_h}
C {lab_pin.sym} 420 670 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 420 640 0 1 {name=l44 lab=vss}
T {unity gain: 1.2 kohm at ss_m40 over 0.6 V to 0.8 V} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M12 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l45 lab=b2n}
C {lab_pin.sym} 380 800 0 0 {name=l46 lab=p1e_h}
C {lab_pin.sym} 420 830 0 1 {name=l47 lab=vcm_b}
C {lab_pin.sym} 420 800 0 1 {name=l48 lab=vss}
T {1.2 kohm at ss_m40 into 1 pF; its junction loads F} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=M13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l49 lab=b2n}
C {lab_pin.sym} 380 960 0 0 {name=l50 lab=p2_h}
C {lab_pin.sym} 420 990 0 1 {name=l51 lab=a1n}
C {lab_pin.sym} 420 960 0 1 {name=l52 lab=vss}
T {in the loop: 0.16 kohm at ss_m40 over 0.43 V to 0.98 V; b2 on the shared drain} 460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1120 0 0 {name=M14 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1150 0 1 {name=l53 lab=b2n}
C {lab_pin.sym} 380 1120 0 0 {name=l54 lab=p2_n}
C {lab_pin.sym} 420 1090 0 1 {name=l55 lab=a1n}
C {lab_pin.sym} 420 1120 0 1 {name=l56 lab=a1n}
T {well on a1, which holds still in phi2; two fingers, b2 on the shared drain} 460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=M15 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1250 0 1 {name=l57 lab=a2n}
C {lab_pin.sym} 380 1280 0 0 {name=l58 lab=p2_h}
C {lab_pin.sym} 420 1310 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 420 1280 0 1 {name=l60 lab=vss}
T {in the loop} 460 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M16 l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l61 lab=a2n}
C {lab_pin.sym} 780 0 0 0 {name=l62 lab=p2_n}
C {lab_pin.sym} 820 -30 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 820 0 0 1 {name=l64 lab=outn}
T {well on the output} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l65 lab=kn}
C {lab_pin.sym} 780 160 0 0 {name=l66 lab=p2_h}
C {lab_pin.sym} 820 190 0 1 {name=l67 lab=vcm_b}
C {lab_pin.sym} 820 160 0 1 {name=l68 lab=vss}
T {Ck far plate to vcm_b, 1.2 kohm} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=M21 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 780 320 0 0 {name=l70 lab=pr_h}
C {lab_pin.sym} 820 350 0 1 {name=l71 lab=outn}
C {lab_pin.sym} 820 320 0 1 {name=l72 lab=vss}
T {outputs near vcm in phir: boosted NMOS alone, 1.2 kohm} 860 310 0 0 0.2 0.2 {}
