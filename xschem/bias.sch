v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=n0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {2u/2u: VGS leaves the cascode 0.1 V at ff_125} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2x MN0: fast pgate line} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN2 w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {2x MN0: 20 uA into the PMOS source reference} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP0 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=p0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {2x MP1: 20 uA diode, fast line} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP1 w=8u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {L 2u: 10 uA within 5 %} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP2 w=8u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 sig_type=std_logic lab=ib_cmph}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {copy of MP1} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP3 w=8u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l25 sig_type=std_logic lab=ib_cmpl}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {copy of MP1} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP4 w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l29 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2820 -30 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {2x MP1, cascoded: 20 uA into the NMOS sink reference} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP5 w=32u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l33 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 270 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {4x MP1: 20 uA into RA, 20 uA into MRP} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP6 w=8u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l37 sig_type=std_logic lab=ga}
C {lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 270 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 300 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {copy of MP1: vcb level} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN4 w=6.75u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 sig_type=std_logic lab=vcbref}
C {lab_pin.sym} 780 300 0 0 {name=l42 sig_type=std_logic lab=vcbref}
C {lab_pin.sym} 820 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {6.75u/4u at 30 uA: VGS nearly flat over T} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MRA w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=ga}
C {lab_pin.sym} 1220 330 0 1 {name=l47 sig_type=std_logic lab=vcbref}
C {lab_pin.sym} 1220 300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {replica of M1A} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 300 0 0 {name=RA w=0.5u l=430u b=0 m=1 model=rsil body=vss spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l49 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 1600 330 0 1 {name=l50 sig_type=std_logic lab=vcbref}
T {rsil: vcm above vcb, short so that gp settles fast} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MRP w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l51 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1980 300 0 0 {name=l52 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2020 270 0 1 {name=l53 sig_type=std_logic lab=vcmref}
C {lab_pin.sym} 2020 300 0 1 {name=l54 sig_type=std_logic lab=vdda}
T {replica of M1B at 20 uA: low impedance at gp} 2040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MSP w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l55 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2380 300 0 0 {name=l56 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2420 330 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l58 sig_type=std_logic lab=vss}
T {2x MN0: 20 uA} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=M1A w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l59 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2780 300 0 0 {name=l60 sig_type=std_logic lab=ga}
C {lab_pin.sym} 2820 330 0 1 {name=l61 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 2820 300 0 1 {name=l62 sig_type=std_logic lab=vss}
T {L 0.5u: low VT, gate below vdda} 2840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MLA w=8u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l63 sig_type=std_logic lab=xa}
C {lab_pin.sym} -20 600 0 0 {name=l64 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 570 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 600 0 1 {name=l66 sig_type=std_logic lab=vdda}
T {copy of MP1} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M2A w=40u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l67 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 380 600 0 0 {name=l68 sig_type=std_logic lab=xa}
C {lab_pin.sym} 420 570 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 600 0 1 {name=l70 sig_type=std_logic lab=vdda}
T {40u/0.13u: VSG < 0.5 V at ss_m40} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MSA w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l71 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 780 600 0 0 {name=l72 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 630 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l74 sig_type=std_logic lab=vss}
T {2x MN0} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M1B w=48u l=0.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l75 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1180 600 0 0 {name=l76 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1220 570 0 1 {name=l77 sig_type=std_logic lab=vcm_b}
C {lab_pin.sym} 1220 600 0 1 {name=l78 sig_type=std_logic lab=vdda}
T {MRP density at 30 uA, L 0.5u} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M2B w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l79 sig_type=std_logic lab=vcm_b}
C {lab_pin.sym} 1580 600 0 0 {name=l80 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1620 570 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 600 0 1 {name=l82 sig_type=std_logic lab=vdda}
T {6u/1u: keeps xb below vcm_b at ff_125} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MSB w=6u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l83 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1980 600 0 0 {name=l84 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2020 630 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l86 sig_type=std_logic lab=vss}
T {3x MN0} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2400 600 0 0 {name=RM w=0.5u l=7u b=0 m=1 model=rsil body=vss spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l87 sig_type=std_logic lab=vcm_b}
C {lab_pin.sym} 2400 630 0 1 {name=l88 sig_type=std_logic lab=vcm}
T {isolates the vcm pin} 2440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CN w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l89 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2800 630 0 1 {name=l90 sig_type=std_logic lab=vss}
T {1 pF gate line} 2840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CP w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l91 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 0 930 0 1 {name=l92 sig_type=std_logic lab=vdda}
T {1 pF gate line} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CGP w=18.3u l=18.3u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l93 sig_type=std_logic lab=gp}
C {lab_pin.sym} 400 930 0 1 {name=l94 sig_type=std_logic lab=vss}
T {0.5 pF: holds M1B gate, settles in about 10 ns} 440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CB w=100u l=100u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l95 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 800 930 0 1 {name=l96 sig_type=std_logic lab=vss}
T {15 pF: 0.2 pC boost draw} 840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CCMB w=63u l=63u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l97 sig_type=std_logic lab=vcm_b}
C {lab_pin.sym} 1200 930 0 1 {name=l98 sig_type=std_logic lab=vss}
T {6 pF: C2 sampling charge} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MN0C w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l99 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 900 0 0 {name=l100 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} 1620 930 0 1 {name=l101 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1620 900 0 1 {name=l102 sig_type=std_logic lab=vss}
T {cascode of the reference} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MN1C w=12.8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l103 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1980 900 0 0 {name=l104 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} 2020 930 0 1 {name=l105 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2020 900 0 1 {name=l106 sig_type=std_logic lab=vss}
T {0.8 of 2x MN0C: cancels its DIBL offset from MN0C} 2040 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MN2C w=12.8u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l107 sig_type=std_logic lab=ib_srcp}
C {lab_pin.sym} 2380 900 0 0 {name=l108 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} 2420 930 0 1 {name=l109 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2420 900 0 1 {name=l110 sig_type=std_logic lab=vss}
T {0.8 of 2x MN0C: cancels its DIBL offset from MN0C} 2440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MP0C w=16u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l111 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2780 900 0 0 {name=l112 sig_type=std_logic lab=vcpb}
C {lab_pin.sym} 2820 870 0 1 {name=l113 sig_type=std_logic lab=p0}
C {lab_pin.sym} 2820 900 0 1 {name=l114 sig_type=std_logic lab=vdda}
T {cascode of the PMOS diode} 2840 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP4C w=14.4u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l115 sig_type=std_logic lab=ib_srcn}
C {lab_pin.sym} -20 1200 0 0 {name=l116 sig_type=std_logic lab=vcpb}
C {lab_pin.sym} 20 1170 0 1 {name=l117 sig_type=std_logic lab=p4}
C {lab_pin.sym} 20 1200 0 1 {name=l118 sig_type=std_logic lab=vdda}
T {0.9 of MP0C: cancels its DIBL offset from MP0C} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MP7 w=8u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l119 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} 380 1200 0 0 {name=l120 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 1170 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 1200 0 1 {name=l122 sig_type=std_logic lab=vdda}
T {10 uA: vcnb settles in one conversion} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNCB w=8u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l123 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} 780 1200 0 0 {name=l124 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} 820 1230 0 1 {name=l125 sig_type=std_logic lab=xcb}
C {lab_pin.sym} 820 1200 0 1 {name=l126 sig_type=std_logic lab=vss}
T {density of MN0C} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNBB w=5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l127 sig_type=std_logic lab=xcb}
C {lab_pin.sym} 1180 1200 0 0 {name=l128 sig_type=std_logic lab=xcb}
C {lab_pin.sym} 1220 1230 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l130 sig_type=std_logic lab=vss}
T {MN0 density / 2.5: MN0 VDS near 0.3 V} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNCP w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l131 sig_type=std_logic lab=vcpb}
C {lab_pin.sym} 1580 1200 0 0 {name=l132 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 1230 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l134 sig_type=std_logic lab=vss}
T {copy of MN0: 10 uA, vcpb settles in one conversion} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MPCB w=8u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l135 sig_type=std_logic lab=vcpb}
C {lab_pin.sym} 1980 1200 0 0 {name=l136 sig_type=std_logic lab=vcpb}
C {lab_pin.sym} 2020 1170 0 1 {name=l137 sig_type=std_logic lab=xcp}
C {lab_pin.sym} 2020 1200 0 1 {name=l138 sig_type=std_logic lab=vdda}
T {density of MP0C} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MPBB w=64u l=2u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l139 sig_type=std_logic lab=xcp}
C {lab_pin.sym} 2380 1200 0 0 {name=l140 sig_type=std_logic lab=xcp}
C {lab_pin.sym} 2420 1170 0 1 {name=l141 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2420 1200 0 1 {name=l142 sig_type=std_logic lab=vdda}
T {MP0 density / 8: sets MP0 VSD} 2440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1200 0 0 {name=CNB w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 1 {name=l143 sig_type=std_logic lab=vcnb}
C {lab_pin.sym} 2800 1230 0 1 {name=l144 sig_type=std_logic lab=vdda}
T {1 pF to vdda: cascodes on at power-up} 2840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CPB w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l145 sig_type=std_logic lab=vcpb}
C {lab_pin.sym} 0 1530 0 1 {name=l146 sig_type=std_logic lab=vss}
T {1 pF to vss: cascodes on at power-up} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MKF w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l147 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 1500 0 0 {name=l148 sig_type=std_logic lab=ks}
C {lab_pin.sym} 420 1530 0 1 {name=l149 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 1500 0 1 {name=l150 sig_type=std_logic lab=vss}
T {start-up: lifts ibias while ks is high} 440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MKS w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l151 sig_type=std_logic lab=ks}
C {lab_pin.sym} 780 1500 0 0 {name=l152 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 1530 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l154 sig_type=std_logic lab=vss}
T {half MN0: clears ks once ibias is up} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MK1 w=3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l155 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 1500 0 0 {name=l156 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1220 1530 0 1 {name=l157 sig_type=std_logic lab=k1}
C {lab_pin.sym} 1220 1500 0 1 {name=l158 sig_type=std_logic lab=vss}
T {start-up switch on the pgate kick} 1240 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1500 0 0 {name=CKS w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 1 {name=l159 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1600 1530 0 1 {name=l160 sig_type=std_logic lab=vdda}
T {0.1 pF: ks follows the supply ramp} 1640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1500 0 0 {name=CXA w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 1 {name=l161 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2000 1530 0 1 {name=l162 sig_type=std_logic lab=vdda}
T {0.1 pF: M2A off while pgate starts high} 2040 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MK2 w=11u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l163 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2380 1500 0 0 {name=l164 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2420 1530 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1500 0 1 {name=l166 sig_type=std_logic lab=vss}
T {5.5x MN0: pgate kick scales with ibias and with the line's gate area} 2440 1440 0 0 0.2 0.2 {}
C {ipin.sym} -200 1900 0 0 {name=p1 lab=ibias}
C {opin.sym} -200 1940 0 0 {name=p2 lab=vcm}
C {opin.sym} -200 1980 0 0 {name=p3 lab=vcm_b}
C {opin.sym} -200 2020 0 0 {name=p4 lab=vcb}
C {opin.sym} -200 2060 0 0 {name=p5 lab=ib_ota}
C {opin.sym} -200 2100 0 0 {name=p6 lab=ib_cmph}
C {opin.sym} -200 2140 0 0 {name=p7 lab=ib_cmpl}
C {opin.sym} -200 2180 0 0 {name=p8 lab=ib_srcp}
C {opin.sym} -200 2220 0 0 {name=p9 lab=ib_srcn}
C {iopin.sym} -200 2260 0 0 {name=p10 lab=vdda}
C {iopin.sym} -200 2300 0 0 {name=p11 lab=vss}
T {Bias and common-mode levels} 0 -200 0 0 0.3 0.3 {}
