v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {L 4u: mirror match, low noise} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {copy of MN0} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=ib_srcp}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {copy of MN0} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 w=8u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {2x MN0: 20 uA buffer tail} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP0 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {16u/4u: VSG 0.64 V at ss_m40} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP1 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {copy of MP0} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP2 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l25 sig_type=std_logic lab=ib_cmph}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {copy of MP0} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP3 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l29 sig_type=std_logic lab=ib_cmpl}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2820 -30 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {copy of MP0} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP4 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l33 sig_type=std_logic lab=ib_srcn}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 270 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {copy of MP0} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP5 w=16u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 270 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 300 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {copy of MP0: level chain} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 300 0 0 {name=RA w=0.5u l=820u b=0 m=1 model=rsil body=vss spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 330 0 1 {name=l42 sig_type=std_logic lab=vcb}
T {rsil: rising R offsets falling VGS} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 300 0 0 {name=RB w=0.5u l=400u b=0 m=1 model=rsil body=vss spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l43 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 1200 330 0 1 {name=l44 sig_type=std_logic lab=nref}
T {vcb tap about 0.55 V} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN4 w=5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l45 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1580 300 0 0 {name=l46 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1620 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {5u/8u: VGS near its flat point over T} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN5 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l49 sig_type=std_logic lab=fold}
C {lab_pin.sym} 1980 300 0 0 {name=l50 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 330 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {L 2u: low VT, room for tail at 0.68 V} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MN6 w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l53 sig_type=std_logic lab=vcm_b}
C {lab_pin.sym} 2380 300 0 0 {name=l54 sig_type=std_logic lab=vcm_b}
C {lab_pin.sym} 2420 330 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2420 300 0 1 {name=l56 sig_type=std_logic lab=vss}
T {copy of MN5} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MP6 w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l57 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2780 300 0 0 {name=l58 sig_type=std_logic lab=fold}
C {lab_pin.sym} 2820 270 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 300 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {16u/1u: VSG near 0.5 V} 2840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP7 w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l61 sig_type=std_logic lab=vcm_b}
C {lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=fold}
C {lab_pin.sym} 20 570 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 600 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {copy of MP6} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CN w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l65 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 630 0 1 {name=l66 sig_type=std_logic lab=vss}
T {1 pF gate line} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CP w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l67 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 800 630 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {1 pF gate line} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CM w=37u l=37u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l69 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1200 630 0 1 {name=l70 sig_type=std_logic lab=vss}
T {2 pF} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CB w=37u l=37u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l71 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 1600 630 0 1 {name=l72 sig_type=std_logic lab=vss}
T {2 pF: boost circuits draw fC} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CCMB w=82u l=82u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l73 sig_type=std_logic lab=vcm_b}
C {lab_pin.sym} 2000 630 0 1 {name=l74 sig_type=std_logic lab=vss}
T {10 pF: C2 sampling charge, buffer pole} 2040 540 0 0 0.2 0.2 {}
C {ipin.sym} -200 1000 0 0 {name=p1 lab=ibias}
C {opin.sym} -200 1040 0 0 {name=p2 lab=vcm}
C {opin.sym} -200 1080 0 0 {name=p3 lab=vcm_b}
C {opin.sym} -200 1120 0 0 {name=p4 lab=vcb}
C {opin.sym} -200 1160 0 0 {name=p5 lab=ib_ota}
C {opin.sym} -200 1200 0 0 {name=p6 lab=ib_cmph}
C {opin.sym} -200 1240 0 0 {name=p7 lab=ib_cmpl}
C {opin.sym} -200 1280 0 0 {name=p8 lab=ib_srcp}
C {opin.sym} -200 1320 0 0 {name=p9 lab=ib_srcn}
C {iopin.sym} -200 1360 0 0 {name=p10 lab=vdda}
C {iopin.sym} -200 1400 0 0 {name=p11 lab=vss}
T {Bias and common-mode levels} 0 -200 0 0 0.3 0.3 {}
