v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode for ib, 10 uA} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MB1 w=32u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4x MB0: 40 uA while strobed} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CIB w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 800 30 0 1 {name=l10 sig_type=std_logic lab=vss}
T {0.5 pF: holds tail gate against clk kick} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MCK w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=src}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {clock device, low drop} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MIP w=2.6u l=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1620 30 0 1 {name=l17 sig_type=std_logic lab=src}
C {lab_pin.sym} 1620 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {L 2.8u: strong inversion, low VT} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MID0 w=2.6u l=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 30 0 1 {name=l21 sig_type=std_logic lab=src}
C {lab_pin.sym} 2020 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {off units: equal load on xl and xr} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MID1 w=2.6u l=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l23 sig_type=std_logic lab=xl}
C {lab_pin.sym} 2380 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 30 0 1 {name=l25 sig_type=std_logic lab=src}
C {lab_pin.sym} 2420 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MID2 w=2.6u l=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l27 sig_type=std_logic lab=xl}
C {lab_pin.sym} 2780 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 30 0 1 {name=l29 sig_type=std_logic lab=src}
C {lab_pin.sym} 2820 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MIN0 w=2.6u l=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l31 sig_type=std_logic lab=xr}
C {lab_pin.sym} -20 300 0 0 {name=l32 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 330 0 1 {name=l33 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 300 0 1 {name=l34 sig_type=std_logic lab=vss}
T {4 units: ratio 4 sets threshold} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MIN1 w=2.6u l=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l35 sig_type=std_logic lab=xr}
C {lab_pin.sym} 380 300 0 0 {name=l36 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 330 0 1 {name=l37 sig_type=std_logic lab=src}
C {lab_pin.sym} 420 300 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MIN2 w=2.6u l=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l39 sig_type=std_logic lab=xr}
C {lab_pin.sym} 780 300 0 0 {name=l40 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 330 0 1 {name=l41 sig_type=std_logic lab=src}
C {lab_pin.sym} 820 300 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MIN3 w=2.6u l=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l43 sig_type=std_logic lab=xr}
C {lab_pin.sym} 1180 300 0 0 {name=l44 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 330 0 1 {name=l45 sig_type=std_logic lab=src}
C {lab_pin.sym} 1220 300 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MLL w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l47 sig_type=std_logic lab=ol}
C {lab_pin.sym} 1580 300 0 0 {name=l48 sig_type=std_logic lab=or}
C {lab_pin.sym} 1620 330 0 1 {name=l49 sig_type=std_logic lab=xl}
C {lab_pin.sym} 1620 300 0 1 {name=l50 sig_type=std_logic lab=vss}
T {latch} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MLR w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l51 sig_type=std_logic lab=or}
C {lab_pin.sym} 1980 300 0 0 {name=l52 sig_type=std_logic lab=ol}
C {lab_pin.sym} 2020 330 0 1 {name=l53 sig_type=std_logic lab=xr}
C {lab_pin.sym} 2020 300 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MPL w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l55 sig_type=std_logic lab=ol}
C {lab_pin.sym} 2380 300 0 0 {name=l56 sig_type=std_logic lab=or}
C {lab_pin.sym} 2420 270 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2420 300 0 1 {name=l58 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MPR w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l59 sig_type=std_logic lab=or}
C {lab_pin.sym} 2780 300 0 0 {name=l60 sig_type=std_logic lab=ol}
C {lab_pin.sym} 2820 270 0 1 {name=l61 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 300 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRXL w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l63 sig_type=std_logic lab=xl}
C {lab_pin.sym} -20 600 0 0 {name=l64 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 570 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 600 0 1 {name=l66 sig_type=std_logic lab=vdda}
T {precharge} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MRXR w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l67 sig_type=std_logic lab=xr}
C {lab_pin.sym} 380 600 0 0 {name=l68 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 570 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 600 0 1 {name=l70 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MROL w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l71 sig_type=std_logic lab=ol}
C {lab_pin.sym} 780 600 0 0 {name=l72 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 570 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 600 0 1 {name=l74 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MROR w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l75 sig_type=std_logic lab=or}
C {lab_pin.sym} 1180 600 0 0 {name=l76 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 570 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 600 0 1 {name=l78 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MSP1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l79 sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 600 0 0 {name=l80 sig_type=std_logic lab=ol}
C {lab_pin.sym} 1620 570 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 600 0 1 {name=l82 sig_type=std_logic lab=vdda}
T {NAND: q} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MSP2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l83 sig_type=std_logic lab=q}
C {lab_pin.sym} 1980 600 0 0 {name=l84 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2020 570 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 600 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MSN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l87 sig_type=std_logic lab=q}
C {lab_pin.sym} 2380 600 0 0 {name=l88 sig_type=std_logic lab=ol}
C {lab_pin.sym} 2420 630 0 1 {name=l89 sig_type=std_logic lab=sq}
C {lab_pin.sym} 2420 600 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MSN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l91 sig_type=std_logic lab=sq}
C {lab_pin.sym} 2780 600 0 0 {name=l92 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2820 630 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MSP3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l95 sig_type=std_logic lab=q_n}
C {lab_pin.sym} -20 900 0 0 {name=l96 sig_type=std_logic lab=or}
C {lab_pin.sym} 20 870 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 900 0 1 {name=l98 sig_type=std_logic lab=vdda}
T {NAND: q_n} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MSP4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l99 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 380 900 0 0 {name=l100 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 870 0 1 {name=l101 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 900 0 1 {name=l102 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MSN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l103 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 780 900 0 0 {name=l104 sig_type=std_logic lab=or}
C {lab_pin.sym} 820 930 0 1 {name=l105 sig_type=std_logic lab=sqn}
C {lab_pin.sym} 820 900 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MSN4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l107 sig_type=std_logic lab=sqn}
C {lab_pin.sym} 1180 900 0 0 {name=l108 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 930 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l110 sig_type=std_logic lab=vss}
C {ipin.sym} -200 1300 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 1340 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 1380 0 0 {name=p3 lab=clk}
C {opin.sym} -200 1420 0 0 {name=p4 lab=q}
C {opin.sym} -200 1460 0 0 {name=p5 lab=q_n}
C {iopin.sym} -200 1500 0 0 {name=p6 lab=ib}
C {iopin.sym} -200 1540 0 0 {name=p7 lab=vdda}
C {iopin.sym} -200 1580 0 0 {name=p8 lab=vss}
T {StrongARM comparator, +125 mV threshold} 0 -200 0 0 0.3 0.3 {}
