v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vcb}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vddd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=inb}
C {lab_pin.sym} 20 330 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l4 lab=in}
T {input inverter} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 300 0 0 {name=M2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 270 0 1 {name=l5 lab=vddd}
C {lab_pin.sym} 280 330 0 1 {name=l6 lab=inb}
C {lab_pin.sym} 280 300 0 1 {name=l7 lab=vddd}
C {lab_pin.sym} 240 300 0 0 {name=l8 lab=in}
T {input inverter} 310 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=M3 l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l9 lab=bottom}
C {lab_pin.sym} 540 330 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 540 300 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 500 300 0 0 {name=l12 lab=late}
T {W 9u: holds the bottom plate until out is up, then lets M5 lift it} 570 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l13 lab=early}
C {lab_pin.sym} 800 330 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 800 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 760 300 0 0 {name=l16 lab=inb}
T {delay for M3} 830 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l17 lab=vddd}
C {lab_pin.sym} 1060 330 0 1 {name=l18 lab=early}
C {lab_pin.sym} 1060 300 0 1 {name=l19 lab=vddd}
C {lab_pin.sym} 1020 300 0 0 {name=l20 lab=inb}
T {delay for M3} 1090 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l21 lab=late}
C {lab_pin.sym} 1320 330 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l24 lab=early}
T {delay for M3} 1350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l25 lab=vddd}
C {lab_pin.sym} 20 530 0 1 {name=l26 lab=late}
C {lab_pin.sym} 20 500 0 1 {name=l27 lab=vddd}
C {lab_pin.sym} -20 500 0 0 {name=l28 lab=early}
T {delay for M3} 50 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=M4 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 1 {name=l29 lab=top}
C {lab_pin.sym} 280 530 0 1 {name=l30 lab=vddd}
C {lab_pin.sym} 280 500 0 1 {name=l31 lab=top}
C {lab_pin.sym} 240 500 0 0 {name=l32 lab=out}
T {W 12u: recharges Cb and precharges out; well on the top plate} 310 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=M5 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l33 lab=vcb}
C {lab_pin.sym} 540 530 0 1 {name=l34 lab=bottom}
C {lab_pin.sym} 540 500 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 500 500 0 0 {name=l36 lab=out}
T {W 30u: lifts the bottom plate to vcb, sets the rise time at ss_m40} 570 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 500 0 0 {name=M6 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l37 lab=top}
C {lab_pin.sym} 800 530 0 1 {name=l38 lab=out}
C {lab_pin.sym} 800 500 0 1 {name=l39 lab=top}
C {lab_pin.sym} 760 500 0 0 {name=l40 lab=gate}
T {W 30u: top plate to out, 150 fF in under 200 ps at ss_m40} 830 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 500 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l41 lab=top}
C {lab_pin.sym} 1060 530 0 1 {name=l42 lab=gate}
C {lab_pin.sym} 1060 500 0 1 {name=l43 lab=top}
C {lab_pin.sym} 1020 500 0 0 {name=l44 lab=out}
T {W 1.5u: weak, M8 must win at the rising edge} 1090 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=M8 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l45 lab=gate}
C {lab_pin.sym} 1320 530 0 1 {name=l46 lab=bottom}
C {lab_pin.sym} 1320 500 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1280 500 0 0 {name=l48 lab=in}
T {W 4.5u: holds the M6 gate on the bottom plate, VGS = vddd} 1350 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M9 l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l49 lab=out}
C {lab_pin.sym} 20 730 0 1 {name=l50 lab=stack}
C {lab_pin.sym} 20 700 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l52 lab=vddd}
T {cascode: keeps VGD and VDS of the pull-down under 1.65 V} 50 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 700 0 0 {name=M10 l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 670 0 1 {name=l53 lab=stack}
C {lab_pin.sym} 280 730 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 280 700 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 240 700 0 0 {name=l56 lab=inb}
T {W 18u: pull-down, fall time into 150 fF} 310 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 700 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l57 lab=vddd}
C {lab_pin.sym} 540 730 0 1 {name=l58 lab=gate}
C {lab_pin.sym} 540 700 0 1 {name=l59 lab=vddd}
C {lab_pin.sym} 500 700 0 0 {name=l60 lab=in}
T {W 3u: turns M6 off at the falling edge} 570 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 700 0 0 {name=C1 model=cap_cmim w=38.7u l=38.7u m=1 spiceprefix=X}
C {lab_pin.sym} 780 670 0 1 {name=l61 lab=top}
C {lab_pin.sym} 780 730 0 1 {name=l62 lab=bottom}
T {Cb 2.25 pF: about 90 % of vcb + vddd into 150 fF} 830 640 0 0 0.2 0.2 {}
