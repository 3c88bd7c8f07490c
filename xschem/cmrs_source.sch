v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPR0 w=13.44u l=2u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=xr}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {84 % piece: 42 unit fingers of 0.32u, VSDsat 0.18 V at ss_m40} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPR1 w=2.56u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=xr}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {16 % piece: code 16 = reference, fingers as MP4} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPCR w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=xr}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {copy of MPC} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB w=0.4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {sets source VSD near 0.25 V} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNB w=0.72u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {three unit fingers, 12 % of the N reference: 2.4 uA} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPF w=13.44u l=2u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 sig_type=std_logic lab=psum}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {84 %: 16.8 uA, Vov 0.19 V at -40 C and 0.25 V at 125 C, fingers as MPR0} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP4 w=2.56u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l25 sig_type=std_logic lab=pb4}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {16 %: eight unit fingers against the narrow-width effect} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP3 w=1.28u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l29 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2820 -30 0 1 {name=l31 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=vdda}
T {8 %: four unit fingers} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP2 w=0.64u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l33 sig_type=std_logic lab=pb2}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 20 270 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {4 %: two unit fingers} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP1 w=0.32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l37 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 380 300 0 0 {name=l38 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 420 270 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 300 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {2 %: one unit} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP0A w=0.32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l41 sig_type=std_logic lab=pk0}
C {lab_pin.sym} 780 300 0 0 {name=l42 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 820 270 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 300 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {1 %: two units in series} 840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP0B w=0.32u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l45 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 1220 270 0 1 {name=l47 sig_type=std_logic lab=pk0}
C {lab_pin.sym} 1220 300 0 1 {name=l48 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPI0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l49 sig_type=std_logic lab=tpn0}
C {lab_pin.sym} 1580 300 0 0 {name=l50 sig_type=std_logic lab=tp0}
C {lab_pin.sym} 1620 270 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 300 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {static inverter} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNI0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l53 sig_type=std_logic lab=tpn0}
C {lab_pin.sym} 1980 300 0 0 {name=l54 sig_type=std_logic lab=tp0}
C {lab_pin.sym} 2020 330 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MPS0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l57 sig_type=std_logic lab=psum}
C {lab_pin.sym} 2380 300 0 0 {name=l58 sig_type=std_logic lab=tpn0}
C {lab_pin.sym} 2420 270 0 1 {name=l59 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 2420 300 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {steer to output} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MNA0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l61 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 2780 300 0 0 {name=l62 sig_type=std_logic lab=tpn0}
C {lab_pin.sym} 2820 330 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {steer away} 2840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPI1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l65 sig_type=std_logic lab=tpn1}
C {lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 20 570 0 1 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 600 0 1 {name=l68 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNI1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l69 sig_type=std_logic lab=tpn1}
C {lab_pin.sym} 380 600 0 0 {name=l70 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 420 630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l73 sig_type=std_logic lab=psum}
C {lab_pin.sym} 780 600 0 0 {name=l74 sig_type=std_logic lab=tpn1}
C {lab_pin.sym} 820 570 0 1 {name=l75 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 820 600 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNA1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l77 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1180 600 0 0 {name=l78 sig_type=std_logic lab=tpn1}
C {lab_pin.sym} 1220 630 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPI2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l81 sig_type=std_logic lab=tpn2}
C {lab_pin.sym} 1580 600 0 0 {name=l82 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 1620 570 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 600 0 1 {name=l84 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNI2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l85 sig_type=std_logic lab=tpn2}
C {lab_pin.sym} 1980 600 0 0 {name=l86 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 2020 630 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MPS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=l89 sig_type=std_logic lab=psum}
C {lab_pin.sym} 2380 600 0 0 {name=l90 sig_type=std_logic lab=tpn2}
C {lab_pin.sym} 2420 570 0 1 {name=l91 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2420 600 0 1 {name=l92 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MNA2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l93 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2780 600 0 0 {name=l94 sig_type=std_logic lab=tpn2}
C {lab_pin.sym} 2820 630 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPI3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l97 sig_type=std_logic lab=tpn3}
C {lab_pin.sym} -20 900 0 0 {name=l98 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 20 870 0 1 {name=l99 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 900 0 1 {name=l100 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNI3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l101 sig_type=std_logic lab=tpn3}
C {lab_pin.sym} 380 900 0 0 {name=l102 sig_type=std_logic lab=tp3}
C {lab_pin.sym} 420 930 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPS3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l105 sig_type=std_logic lab=psum}
C {lab_pin.sym} 780 900 0 0 {name=l106 sig_type=std_logic lab=tpn3}
C {lab_pin.sym} 820 870 0 1 {name=l107 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 820 900 0 1 {name=l108 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNA3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l109 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 1180 900 0 0 {name=l110 sig_type=std_logic lab=tpn3}
C {lab_pin.sym} 1220 930 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPI4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l113 sig_type=std_logic lab=tpn4}
C {lab_pin.sym} 1580 900 0 0 {name=l114 sig_type=std_logic lab=tp4}
C {lab_pin.sym} 1620 870 0 1 {name=l115 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1620 900 0 1 {name=l116 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNI4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l117 sig_type=std_logic lab=tpn4}
C {lab_pin.sym} 1980 900 0 0 {name=l118 sig_type=std_logic lab=tp4}
C {lab_pin.sym} 2020 930 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MPS4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l121 sig_type=std_logic lab=psum}
C {lab_pin.sym} 2380 900 0 0 {name=l122 sig_type=std_logic lab=tpn4}
C {lab_pin.sym} 2420 870 0 1 {name=l123 sig_type=std_logic lab=pb4}
C {lab_pin.sym} 2420 900 0 1 {name=l124 sig_type=std_logic lab=vdda}
T {W 1u: 3.2 uA with little drop} 2440 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MNA4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l125 sig_type=std_logic lab=pb4}
C {lab_pin.sym} 2780 900 0 0 {name=l126 sig_type=std_logic lab=tpn4}
C {lab_pin.sym} 2820 930 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 900 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPC w=16u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l129 sig_type=std_logic lab=pcd}
C {lab_pin.sym} -20 1200 0 0 {name=l130 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 1170 0 1 {name=l131 sig_type=std_logic lab=psum}
C {lab_pin.sym} 20 1200 0 1 {name=l132 sig_type=std_logic lab=vdda}
T {wide: VSDsat 0.13 V at ss_m40} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MSXP w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l133 sig_type=std_logic lab=inp}
C {lab_pin.sym} 380 1200 0 0 {name=l134 sig_type=std_logic lab=shx_n}
C {lab_pin.sym} 420 1170 0 1 {name=l135 sig_type=std_logic lab=pcd}
C {lab_pin.sym} 420 1200 0 1 {name=l136 sig_type=std_logic lab=vdda}
T {short: little charge on inp; 4u for 20 uA} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MSZP w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l137 sig_type=std_logic lab=inn}
C {lab_pin.sym} 780 1200 0 0 {name=l138 sig_type=std_logic lab=shz_n}
C {lab_pin.sym} 820 1170 0 1 {name=l139 sig_type=std_logic lab=pcd}
C {lab_pin.sym} 820 1200 0 1 {name=l140 sig_type=std_logic lab=vdda}
T {copy of MSXP} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MSDP w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l141 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1180 1200 0 0 {name=l142 sig_type=std_logic lab=shd_n}
C {lab_pin.sym} 1220 1170 0 1 {name=l143 sig_type=std_logic lab=pcd}
C {lab_pin.sym} 1220 1200 0 1 {name=l144 sig_type=std_logic lab=vdda}
T {copy of MSXP} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MNR0 w=5.04u l=2u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l145 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1580 1200 0 0 {name=l146 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1620 1230 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l148 sig_type=std_logic lab=vss}
T {84 % piece: 21 unit fingers of 0.24u} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNR1 w=0.96u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l149 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1980 1200 0 0 {name=l150 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2020 1230 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l152 sig_type=std_logic lab=vss}
T {16 % piece: code 16 = reference, fingers as MN4} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MNF w=5.04u l=2u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l153 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 2380 1200 0 0 {name=l154 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2420 1230 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l156 sig_type=std_logic lab=vss}
T {84 %: 16.8 uA, Vov 0.17 V at -40 C and 0.27 V at 125 C; fingers as MNR0, so the DAC step holds over temperature} 2440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MN4 w=0.96u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l157 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 2780 1200 0 0 {name=l158 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2820 1230 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=l160 sig_type=std_logic lab=vss}
T {16 %: four unit fingers against the narrow-width effect} 2840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN3 w=0.48u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l161 sig_type=std_logic lab=nb3}
C {lab_pin.sym} -20 1500 0 0 {name=l162 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 20 1530 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l164 sig_type=std_logic lab=vss}
T {8 %: two unit fingers} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MN2 w=0.24u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l165 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 380 1500 0 0 {name=l166 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 420 1530 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l168 sig_type=std_logic lab=vss}
T {4 %: one unit} 440 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MN1A w=0.24u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l169 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 780 1500 0 0 {name=l170 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 820 1530 0 1 {name=l171 sig_type=std_logic lab=nk1}
C {lab_pin.sym} 820 1500 0 1 {name=l172 sig_type=std_logic lab=vss}
T {2 %: two units in series} 840 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MN1B w=0.24u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l173 sig_type=std_logic lab=nk1}
C {lab_pin.sym} 1180 1500 0 0 {name=l174 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1220 1530 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MN0A w=0.24u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l177 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 1580 1500 0 0 {name=l178 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1620 1530 0 1 {name=l179 sig_type=std_logic lab=nk01}
C {lab_pin.sym} 1620 1500 0 1 {name=l180 sig_type=std_logic lab=vss}
T {1 %: four units in series} 1640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MN0B w=0.24u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l181 sig_type=std_logic lab=nk01}
C {lab_pin.sym} 1980 1500 0 0 {name=l182 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2020 1530 0 1 {name=l183 sig_type=std_logic lab=nk02}
C {lab_pin.sym} 2020 1500 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MN0C w=0.24u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l185 sig_type=std_logic lab=nk02}
C {lab_pin.sym} 2380 1500 0 0 {name=l186 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2420 1530 0 1 {name=l187 sig_type=std_logic lab=nk03}
C {lab_pin.sym} 2420 1500 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MN0D w=0.24u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l189 sig_type=std_logic lab=nk03}
C {lab_pin.sym} 2780 1500 0 0 {name=l190 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 2820 1530 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1500 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNS0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l193 sig_type=std_logic lab=nsum}
C {lab_pin.sym} -20 1800 0 0 {name=l194 sig_type=std_logic lab=tn0}
C {lab_pin.sym} 20 1830 0 1 {name=l195 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 20 1800 0 1 {name=l196 sig_type=std_logic lab=vss}
T {steer to output} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPA0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l197 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 380 1800 0 0 {name=l198 sig_type=std_logic lab=tn0}
C {lab_pin.sym} 420 1770 0 1 {name=l199 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 1800 0 1 {name=l200 sig_type=std_logic lab=vdda}
T {steer away} 440 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MNS1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l201 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 780 1800 0 0 {name=l202 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 820 1830 0 1 {name=l203 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 820 1800 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPA1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l205 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1180 1800 0 0 {name=l206 sig_type=std_logic lab=tn1}
C {lab_pin.sym} 1220 1770 0 1 {name=l207 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1220 1800 0 1 {name=l208 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MNS2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l209 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 1580 1800 0 0 {name=l210 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 1620 1830 0 1 {name=l211 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1620 1800 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MPA2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l213 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1980 1800 0 0 {name=l214 sig_type=std_logic lab=tn2}
C {lab_pin.sym} 2020 1770 0 1 {name=l215 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2020 1800 0 1 {name=l216 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MNS3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l217 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 2380 1800 0 0 {name=l218 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 2420 1830 0 1 {name=l219 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 2420 1800 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=MPA3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 1 {name=l221 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 2780 1800 0 0 {name=l222 sig_type=std_logic lab=tn3}
C {lab_pin.sym} 2820 1770 0 1 {name=l223 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2820 1800 0 1 {name=l224 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MNS4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l225 sig_type=std_logic lab=nsum}
C {lab_pin.sym} -20 2100 0 0 {name=l226 sig_type=std_logic lab=tn4}
C {lab_pin.sym} 20 2130 0 1 {name=l227 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 20 2100 0 1 {name=l228 sig_type=std_logic lab=vss}
T {W 1u: 3.2 uA with little drop} 40 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MPA4 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2130 0 1 {name=l229 sig_type=std_logic lab=nb4}
C {lab_pin.sym} 380 2100 0 0 {name=l230 sig_type=std_logic lab=tn4}
C {lab_pin.sym} 420 2070 0 1 {name=l231 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 420 2100 0 1 {name=l232 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MNC w=16u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l233 sig_type=std_logic lab=ncd}
C {lab_pin.sym} 780 2100 0 0 {name=l234 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 820 2130 0 1 {name=l235 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 820 2100 0 1 {name=l236 sig_type=std_logic lab=vss}
T {16u/0.5u: low VGS, room for the switch, little charge on ncd} 840 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MSXN w=16u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l237 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1180 2100 0 0 {name=l238 sig_type=std_logic lab=shx}
C {lab_pin.sym} 1220 2130 0 1 {name=l239 sig_type=std_logic lab=ncd}
C {lab_pin.sym} 1220 2100 0 1 {name=l240 sig_type=std_logic lab=vss}
T {16u/0.2u: VGS only 0.56 V at ss_m40, sets ncd} 1240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MSZN w=16u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l241 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1580 2100 0 0 {name=l242 sig_type=std_logic lab=shz}
C {lab_pin.sym} 1620 2130 0 1 {name=l243 sig_type=std_logic lab=ncd}
C {lab_pin.sym} 1620 2100 0 1 {name=l244 sig_type=std_logic lab=vss}
T {copy of MSXN} 1640 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MSDN w=16u l=0.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l245 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1980 2100 0 0 {name=l246 sig_type=std_logic lab=shd}
C {lab_pin.sym} 2020 2130 0 1 {name=l247 sig_type=std_logic lab=ncd}
C {lab_pin.sym} 2020 2100 0 1 {name=l248 sig_type=std_logic lab=vss}
T {copy of MSXN} 2040 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2100 0 0 {name=CGP w=37u l=37u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 1 {name=l249 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 2400 2130 0 1 {name=l250 sig_type=std_logic lab=vdda}
T {2 pF to vdda: line noise over the window} 2440 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2100 0 0 {name=CCP w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2800 2070 0 1 {name=l251 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2800 2130 0 1 {name=l252 sig_type=std_logic lab=vss}
T {1 pF to vss: cascodes on at power-up} 2840 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CGN w=37u l=37u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l253 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 0 2430 0 1 {name=l254 sig_type=std_logic lab=vss}
T {2 pF to vss: line noise over the window} 40 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2400 0 0 {name=CCN w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 2370 0 1 {name=l255 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 400 2430 0 1 {name=l256 sig_type=std_logic lab=vdda}
T {1 pF to vdda: cascodes on at power-up} 440 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MPN w=8u l=2u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2430 0 1 {name=l257 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 780 2400 0 0 {name=l258 sig_type=std_logic lab=ibp}
C {lab_pin.sym} 820 2370 0 1 {name=l259 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 2400 0 1 {name=l260 sig_type=std_logic lab=vdda}
T {half of MPR: 10 uA, vcn settles in one conversion} 840 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MNCB w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l261 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1180 2400 0 0 {name=l262 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1220 2430 0 1 {name=l263 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1220 2400 0 1 {name=l264 sig_type=std_logic lab=vss}
T {half of MNC} 1240 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MNRB w=3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l265 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1580 2400 0 0 {name=l266 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1620 2430 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2400 0 1 {name=l268 sig_type=std_logic lab=vss}
T {half of MNR0 and MNR1: MNF VDS near VGS} 1640 2340 0 0 0.2 0.2 {}
C {iopin.sym} -200 2800 0 0 {name=p1 lab=inp}
C {iopin.sym} -200 2840 0 0 {name=p2 lab=inn}
C {iopin.sym} -200 2880 0 0 {name=p3 lab=dump}
C {ipin.sym} -200 2920 0 0 {name=p4 lab=shx}
C {ipin.sym} -200 2960 0 0 {name=p5 lab=shx_n}
C {ipin.sym} -200 3000 0 0 {name=p6 lab=shz}
C {ipin.sym} -200 3040 0 0 {name=p7 lab=shz_n}
C {ipin.sym} -200 3080 0 0 {name=p8 lab=shd}
C {ipin.sym} -200 3120 0 0 {name=p9 lab=shd_n}
C {ipin.sym} -200 3160 0 0 {name=p10 lab=tp0}
C {ipin.sym} -200 3200 0 0 {name=p11 lab=tp1}
C {ipin.sym} -200 3240 0 0 {name=p12 lab=tp2}
C {ipin.sym} -200 3280 0 0 {name=p13 lab=tp3}
C {ipin.sym} -200 3320 0 0 {name=p14 lab=tp4}
C {ipin.sym} -200 3360 0 0 {name=p15 lab=tn0}
C {ipin.sym} -200 3400 0 0 {name=p16 lab=tn1}
C {ipin.sym} -200 3440 0 0 {name=p17 lab=tn2}
C {ipin.sym} -200 3480 0 0 {name=p18 lab=tn3}
C {ipin.sym} -200 3520 0 0 {name=p19 lab=tn4}
C {iopin.sym} -200 3560 0 0 {name=p20 lab=ibp}
C {iopin.sym} -200 3600 0 0 {name=p21 lab=ibn}
C {iopin.sym} -200 3640 0 0 {name=p22 lab=vdda}
C {iopin.sym} -200 3680 0 0 {name=p23 lab=vss}
T {Shift current source and sink} 0 -200 0 0 0.3 0.3 {}
