v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 40 0 0 {name=p2 lab=a1}
C {iopin.sym} -400 80 0 0 {name=p3 lab=a2}
C {iopin.sym} -400 120 0 0 {name=p4 lab=kf}
C {ipin.sym} -400 160 0 0 {name=p5 lab=phi1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=phi1_n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=bst}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vddd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=early}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l4 lab=phi1_n}
T {delay for M3} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 270 0 1 {name=l5 lab=vddd}
C {lab_pin.sym} 280 330 0 1 {name=l6 lab=early}
C {lab_pin.sym} 280 300 0 1 {name=l7 lab=vddd}
C {lab_pin.sym} 240 300 0 0 {name=l8 lab=phi1_n}
T {delay for M3} 310 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l9 lab=late}
C {lab_pin.sym} 540 330 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 500 300 0 0 {name=l12 lab=early}
T {delay for M3} 570 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 300 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l13 lab=vddd}
C {lab_pin.sym} 800 330 0 1 {name=l14 lab=late}
C {lab_pin.sym} 800 300 0 1 {name=l15 lab=vddd}
C {lab_pin.sym} 760 300 0 0 {name=l16 lab=early}
T {delay for M3} 830 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l17 lab=bottom}
C {lab_pin.sym} 1060 330 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1060 300 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l20 lab=late}
T {W 4u: holds the bottom plate until bst is up} 1090 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l21 lab=top}
C {lab_pin.sym} 1320 330 0 1 {name=l22 lab=vddd}
C {lab_pin.sym} 1320 300 0 1 {name=l23 lab=top}
C {lab_pin.sym} 1280 300 0 0 {name=l24 lab=bst}
T {W 4u: recharges Cb and precharges bst; well on the top plate} 1350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l25 lab=vin}
C {lab_pin.sym} 20 530 0 1 {name=l26 lab=bottom}
C {lab_pin.sym} 20 500 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l28 lab=bst}
T {W 8u: bottom plate to vin, VGS = vddd} 50 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 1 {name=l29 lab=top}
C {lab_pin.sym} 280 530 0 1 {name=l30 lab=bst}
C {lab_pin.sym} 280 500 0 1 {name=l31 lab=top}
C {lab_pin.sym} 240 500 0 0 {name=l32 lab=gate}
T {W 8u: top plate to bst} 310 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 500 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l33 lab=top}
C {lab_pin.sym} 540 530 0 1 {name=l34 lab=gate}
C {lab_pin.sym} 540 500 0 1 {name=l35 lab=top}
C {lab_pin.sym} 500 500 0 0 {name=l36 lab=bst}
T {W 1u: weak, M8 must win at the rising edge} 570 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 500 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l37 lab=gate}
C {lab_pin.sym} 800 530 0 1 {name=l38 lab=bottom}
C {lab_pin.sym} 800 500 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 760 500 0 0 {name=l40 lab=phi1}
T {W 2u: holds the M6 gate on the bottom plate} 830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 500 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l41 lab=vddd}
C {lab_pin.sym} 1060 530 0 1 {name=l42 lab=gate}
C {lab_pin.sym} 1060 500 0 1 {name=l43 lab=vddd}
C {lab_pin.sym} 1020 500 0 0 {name=l44 lab=phi1}
T {W 2u: turns M6 off at the falling edge} 1090 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=M9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l45 lab=bst}
C {lab_pin.sym} 1320 530 0 1 {name=l46 lab=stack}
C {lab_pin.sym} 1320 500 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1280 500 0 0 {name=l48 lab=vddd}
T {cascode: keeps the pull-down under 1.65 V with bst at vin + vddd} 1350 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M10 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l49 lab=stack}
C {lab_pin.sym} 20 730 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l52 lab=phi1_n}
T {W 6u: pull-down} 50 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 700 0 0 {name=M20 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 670 0 1 {name=l53 lab=a1}
C {lab_pin.sym} 280 730 0 1 {name=l54 lab=vin}
C {lab_pin.sym} 280 700 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 240 700 0 0 {name=l56 lab=bst}
T {W 6u: about 200 ohm at ss_m40 and vin 0.95 V, into 1 pF} 310 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=M21 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l57 lab=a2}
C {lab_pin.sym} 540 730 0 1 {name=l58 lab=vin}
C {lab_pin.sym} 540 700 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 500 700 0 0 {name=l60 lab=bst}
T {same as M20, equal injection on both plates} 570 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 700 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 670 0 1 {name=l61 lab=kf}
C {lab_pin.sym} 800 730 0 1 {name=l62 lab=vin}
C {lab_pin.sym} 800 700 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 760 700 0 0 {name=l64 lab=bst}
T {W 1u: Ck plate of 33 fF} 830 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 700 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 670 0 1 {name=l65 lab=top}
C {lab_pin.sym} 1040 730 0 1 {name=l66 lab=bottom}
T {Cb 1.0 pF: about 90 % of vddd across the switch gates} 1090 640 0 0 0.2 0.2 {}
