v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Two-stage Miller OTA} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=cmc}
C {iopin.sym} -300 200 0 0 {name=p6 lab=ib}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdda}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias diode 10 uA, L 2u for ratio accuracy} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M9 l=2u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {fixed tail 60 uA, wide: 0.15 V headroom at ss_m40} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M10 l=2u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=pb}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
T {feeds PMOS bias diode} 60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M11 l=1u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l13 lab=pb}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 20 450 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vdda}
T {PMOS bias diode 10 uA} 60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M1 l=0.5u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=sp}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=vss}
T {pair: L 0.5u, W 28u keeps VGS low for phi2 input common-mode headroom} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M2 l=0.5u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=sn}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=vss}
T {pair, own instance for mismatch} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M3 l=0.3u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=xn}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=vcn}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=sp}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=vss}
T {wide cascode: low VDSAT under the first-stage node} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M4 l=0.3u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=xp}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=sn}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=vss}
T {cascode} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=M12 l=2u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l33 lab=vcn}
C {lab_pin.sym} -20 1280 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 20 1310 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 20 1280 0 1 {name=l36 lab=vss}
T {narrow: cascode gate rides on the tail node} 60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M13 l=1u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l37 lab=vcn}
C {lab_pin.sym} 380 0 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 420 -30 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 420 0 0 1 {name=l40 lab=vdda}
T {10 uA into the tail node} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=M5 l=1u w=5u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 380 160 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 420 130 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 420 160 0 1 {name=l44 lab=vdda}
T {load about 73 uA at tt, L 1u for gain} 460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=M6 l=1u w=5u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 1 {name=l45 lab=xp}
C {lab_pin.sym} 380 320 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 420 290 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 420 320 0 1 {name=l48 lab=vdda}
T {load} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=M29 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 380 480 0 0 {name=l50 lab=cmc}
C {lab_pin.sym} 420 510 0 1 {name=l51 lab=lsa}
C {lab_pin.sym} 420 480 0 1 {name=l52 lab=vss}
T {follower, cmc sits near vdda} 460 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=M30 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 380 640 0 0 {name=l54 lab=vdda}
C {lab_pin.sym} 420 670 0 1 {name=l55 lab=lsb}
C {lab_pin.sym} 420 640 0 1 {name=l56 lab=vss}
T {follower, reference side} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M31 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l57 lab=lsa}
C {lab_pin.sym} 380 800 0 0 {name=l58 lab=ib}
C {lab_pin.sym} 420 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l60 lab=vss}
T {20 uA: follower pole far above the common-mode crossover} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=M32 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l61 lab=lsb}
C {lab_pin.sym} 380 960 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 420 990 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 420 960 0 1 {name=l64 lab=vss}
T {20 uA} 460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=M14 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l65 lab=pe}
C {lab_pin.sym} 380 1120 0 0 {name=l66 lab=lsa}
C {lab_pin.sym} 420 1150 0 1 {name=l67 lab=cmtail}
C {lab_pin.sym} 420 1120 0 1 {name=l68 lab=vss}
T {weak inversion for loop gain} 460 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1280 0 0 {name=M15 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1250 0 1 {name=l69 lab=pd}
C {lab_pin.sym} 380 1280 0 0 {name=l70 lab=lsb}
C {lab_pin.sym} 420 1310 0 1 {name=l71 lab=cmtail}
C {lab_pin.sym} 420 1280 0 1 {name=l72 lab=vss}
T {weak inversion} 460 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M16 l=2u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l73 lab=cmtail}
C {lab_pin.sym} 780 0 0 0 {name=l74 lab=ib}
C {lab_pin.sym} 820 30 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l76 lab=vss}
T {40 uA} 860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=M33 l=0.5u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l77 lab=pe}
C {lab_pin.sym} 780 160 0 0 {name=l78 lab=pe}
C {lab_pin.sym} 820 130 0 1 {name=l79 lab=vdda}
C {lab_pin.sym} 820 160 0 1 {name=l80 lab=vdda}
T {matches the drain of M15} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=M17 l=0.5u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l81 lab=pd}
C {lab_pin.sym} 780 320 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 820 290 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 820 320 0 1 {name=l84 lab=vdda}
T {20 uA, short for a fast common-mode path} 860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=M25 l=0.5u w=2.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l85 lab=ctl}
C {lab_pin.sym} 780 480 0 0 {name=l86 lab=pd}
C {lab_pin.sym} 820 450 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 820 480 0 1 {name=l88 lab=vdda}
T {20 uA at balance} 860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=M27 l=0.5u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l89 lab=ctl}
C {lab_pin.sym} 780 640 0 0 {name=l90 lab=ctl}
C {lab_pin.sym} 820 670 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 820 640 0 1 {name=l92 lab=vss}
T {tail control diode, small gates for speed} 860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M28 l=0.5u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l93 lab=tail}
C {lab_pin.sym} 780 800 0 0 {name=l94 lab=ctl}
C {lab_pin.sym} 820 830 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l96 lab=vss}
T {controlled tail 60 uA} 860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 960 0 0 {name=M7 l=0.3u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 990 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 780 960 0 0 {name=l98 lab=xn}
C {lab_pin.sym} 820 930 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 820 960 0 1 {name=l100 lab=vdda}
T {output 340 uA into the 2 pF next-stage load, short L for the second pole} 860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1120 0 0 {name=M8 l=0.3u w=90u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1150 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 780 1120 0 0 {name=l102 lab=xp}
C {lab_pin.sym} 820 1090 0 1 {name=l103 lab=vdda}
C {lab_pin.sym} 820 1120 0 1 {name=l104 lab=vdda}
T {output} 860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1280 0 0 {name=M18 l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1250 0 1 {name=l105 lab=outn}
C {lab_pin.sym} 780 1280 0 0 {name=l106 lab=vcn2}
C {lab_pin.sym} 820 1310 0 1 {name=l107 lab=on}
C {lab_pin.sym} 820 1280 0 1 {name=l108 lab=vss}
T {sink cascode for gain} 860 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M19 l=0.3u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l109 lab=outp}
C {lab_pin.sym} 1180 0 0 0 {name=l110 lab=vcn2}
C {lab_pin.sym} 1220 30 0 1 {name=l111 lab=op}
C {lab_pin.sym} 1220 0 0 1 {name=l112 lab=vss}
T {sink cascode} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=M20 l=1u w=136u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l113 lab=on}
C {lab_pin.sym} 1180 160 0 0 {name=l114 lab=ib}
C {lab_pin.sym} 1220 190 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1220 160 0 1 {name=l116 lab=vss}
T {sink 340 uA} 1260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=M21 l=1u w=136u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l117 lab=op}
C {lab_pin.sym} 1180 320 0 0 {name=l118 lab=ib}
C {lab_pin.sym} 1220 350 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1220 320 0 1 {name=l120 lab=vss}
T {sink} 1260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M22 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l121 lab=vcn2}
C {lab_pin.sym} 1180 480 0 0 {name=l122 lab=vcn2}
C {lab_pin.sym} 1220 510 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1220 480 0 1 {name=l124 lab=vss}
T {narrow: sink drains near 0.2 V} 1260 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=M23 l=1u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l125 lab=vcn2}
C {lab_pin.sym} 1180 640 0 0 {name=l126 lab=pb}
C {lab_pin.sym} 1220 610 0 1 {name=l127 lab=vdda}
C {lab_pin.sym} 1220 640 0 1 {name=l128 lab=vdda}
T {10 uA} 1260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M34 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l129 lab=kd}
C {lab_pin.sym} 1180 800 0 0 {name=l130 lab=pb}
C {lab_pin.sym} 1220 770 0 1 {name=l131 lab=vdda}
C {lab_pin.sym} 1220 800 0 1 {name=l132 lab=vdda}
T {about 1 uA} 1260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=M35 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l133 lab=kd}
C {lab_pin.sym} 1180 960 0 0 {name=l134 lab=inp}
C {lab_pin.sym} 1220 990 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1220 960 0 1 {name=l136 lab=vss}
T {either input above 0.5 V clears kd} 1260 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1120 0 0 {name=M36 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l137 lab=kd}
C {lab_pin.sym} 1180 1120 0 0 {name=l138 lab=inn}
C {lab_pin.sym} 1220 1150 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1220 1120 0 1 {name=l140 lab=vss}
T {small gate load on the input} 1260 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1280 0 0 {name=M37 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 1 {name=l141 lab=xn}
C {lab_pin.sym} 1180 1280 0 0 {name=l142 lab=kd}
C {lab_pin.sym} 1220 1310 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1280 0 1 {name=l144 lab=vss}
T {off in normal operation} 1260 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M38 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l145 lab=xp}
C {lab_pin.sym} 1580 0 0 0 {name=l146 lab=kd}
C {lab_pin.sym} 1620 30 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l148 lab=vss}
T {off in normal operation} 1660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 160 0 0 {name=R1 w=0.5u l=140u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 130 0 1 {name=l149 lab=xn}
C {lab_pin.sym} 1600 190 0 1 {name=l150 lab=zn}
T {nulling 1.9 kohm: low enough for the unity-gain loop (gm1 Rz sets its gain above the zero), high enough for the phi2 margin} 1660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1600 320 0 0 {name=R2 w=0.5u l=140u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 290 0 1 {name=l151 lab=xp}
C {lab_pin.sym} 1600 350 0 1 {name=l152 lab=zp}
T {nulling 1.9 kohm} 1660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 480 0 0 {name=C1 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 450 0 1 {name=l153 lab=zn}
C {lab_pin.sym} 1600 510 0 1 {name=l154 lab=outn}
T {Miller 0.79 pF, top plate on the high-impedance side} 1660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 640 0 0 {name=C2 model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 610 0 1 {name=l155 lab=zp}
C {lab_pin.sym} 1600 670 0 1 {name=l156 lab=outp}
T {Miller 0.79 pF} 1660 630 0 0 0.2 0.2 {}
C {ipin.sym} -300 320 0 0 {name=p9 lab=init_h}
C {ipin.sym} -300 360 0 0 {name=p10 lab=init_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M49 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l157 lab=itail}
C {lab_pin.sym} 1980 0 0 0 {name=l158 lab=ib}
C {lab_pin.sym} 2020 30 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l160 lab=vss}
T {5 uA} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=M50 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l161 lab=n50}
C {lab_pin.sym} 1980 160 0 0 {name=l162 lab=lsa}
C {lab_pin.sym} 2020 190 0 1 {name=l163 lab=itail}
C {lab_pin.sym} 2020 160 0 1 {name=l164 lab=vss}
T {slow common-mode path: pair of 8 um2 for a few mV of offset} 2060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=M51 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l165 lab=ni}
C {lab_pin.sym} 1980 320 0 0 {name=l166 lab=lsb}
C {lab_pin.sym} 2020 350 0 1 {name=l167 lab=itail}
C {lab_pin.sym} 2020 320 0 1 {name=l168 lab=vss}
T {slow pair} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 480 0 0 {name=M52 l=2u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 510 0 1 {name=l169 lab=ni}
C {lab_pin.sym} 1980 480 0 0 {name=l170 lab=ni}
C {lab_pin.sym} 2020 450 0 1 {name=l171 lab=vdda}
C {lab_pin.sym} 2020 480 0 1 {name=l172 lab=vdda}
T {five units: M53 copies one fifth} 2060 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 640 0 0 {name=M53 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l173 lab=vs}
C {lab_pin.sym} 1980 640 0 0 {name=l174 lab=ni}
C {lab_pin.sym} 2020 610 0 1 {name=l175 lab=vdda}
C {lab_pin.sym} 2020 640 0 1 {name=l176 lab=vdda}
T {one fifth keeps the integrator zero near 1 MHz} 2060 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M44 l=2u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l177 lab=tail}
C {lab_pin.sym} 1980 800 0 0 {name=l178 lab=vs}
C {lab_pin.sym} 2020 830 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l180 lab=vss}
T {slow tail share, 30 uA when vs sits at ib} 2060 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l181 lab=vs}
C {lab_pin.sym} 1980 960 0 0 {name=l182 lab=init_h}
C {lab_pin.sym} 2020 990 0 1 {name=l183 lab=ib}
C {lab_pin.sym} 2020 960 0 1 {name=l184 lab=vss}
T {presets vs to ib during init} 2060 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1120 0 0 {name=M54 l=5u w=10u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1090 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1980 1120 0 0 {name=l186 lab=vs}
C {lab_pin.sym} 2020 1150 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2020 1120 0 1 {name=l188 lab=vss}
T {integrating capacitor, about 1 pF} 2060 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M55 l=2u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l201 lab=n50}
C {lab_pin.sym} 2780 0 0 0 {name=l202 lab=n50}
C {lab_pin.sym} 2820 -30 0 1 {name=l203 lab=vdda}
C {lab_pin.sym} 2820 0 0 1 {name=l204 lab=vdda}
T {as M52} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 160 0 0 {name=M56 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 190 0 1 {name=l205 lab=nf}
C {lab_pin.sym} 2780 160 0 0 {name=l206 lab=n50}
C {lab_pin.sym} 2820 130 0 1 {name=l207 lab=vdda}
C {lab_pin.sym} 2820 160 0 1 {name=l208 lab=vdda}
T {as M53} 2860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 320 0 0 {name=M57 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l209 lab=nf}
C {lab_pin.sym} 2780 320 0 0 {name=l210 lab=nf}
C {lab_pin.sym} 2820 350 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2820 320 0 1 {name=l212 lab=vss}
T {folds the M50 side down, so vs can sit near ib} 2860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 480 0 0 {name=M58 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l213 lab=vs}
C {lab_pin.sym} 2780 480 0 0 {name=l214 lab=nf}
C {lab_pin.sym} 2820 510 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2820 480 0 1 {name=l216 lab=vss}
T {as M57} 2860 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 640 0 0 {name=M59 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=l217 lab=vdda}
C {lab_pin.sym} 2780 640 0 0 {name=l218 lab=kib}
C {lab_pin.sym} 2820 670 0 1 {name=l219 lab=ib}
C {lab_pin.sym} 2820 640 0 1 {name=l220 lab=vss}
T {kick: lifts ib while the supply comes up} 2860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=M60 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 1 {name=l221 lab=kib}
C {lab_pin.sym} 2780 800 0 0 {name=l222 lab=ib}
C {lab_pin.sym} 2820 830 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2820 800 0 1 {name=l224 lab=vss}
T {clears the kick once ib conducts} 2860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 960 0 0 {name=M61 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 990 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2780 960 0 0 {name=l226 lab=kpb}
C {lab_pin.sym} 2820 930 0 1 {name=l227 lab=pb}
C {lab_pin.sym} 2820 960 0 1 {name=l228 lab=vdda}
T {kick: pulls pb down while the supply comes up} 2860 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1120 0 0 {name=M62 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1150 0 1 {name=l229 lab=kpb}
C {lab_pin.sym} 2780 1120 0 0 {name=l230 lab=pb}
C {lab_pin.sym} 2820 1090 0 1 {name=l231 lab=vdda}
C {lab_pin.sym} 2820 1120 0 1 {name=l232 lab=vdda}
T {clears the kick once pb conducts} 2860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 1 {name=l900 lab=vdda}
C {lab_pin.sym} 3200 30 0 1 {name=l901 lab=kib}
T {holds kib at vdda during the ramp} 3260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 160 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 130 0 1 {name=l902 lab=kpb}
C {lab_pin.sym} 3200 190 0 1 {name=l903 lab=vss}
T {holds kpb at vss during the ramp} 3260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 160 0 0 {name=M65 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 1 {name=l908 lab=vs}
C {lab_pin.sym} 3580 160 0 0 {name=l909 lab=kd}
C {lab_pin.sym} 3620 190 0 1 {name=l910 lab=ib}
C {lab_pin.sym} 3620 160 0 1 {name=l911 lab=vss}
T {holds vs at ib while the start-up clamp acts, so the slow path does not wind up} 3660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 320 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 290 0 1 {name=l912 lab=outn}
C {lab_pin.sym} 3580 320 0 0 {name=l913 lab=init_h}
C {lab_pin.sym} 3620 350 0 1 {name=l914 lab=xn}
C {lab_pin.sym} 3620 320 0 1 {name=l915 lab=vss}
T {during init the output PMOS is a diode on its sink, so the outputs leave init near vcm} 3660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 480 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 510 0 1 {name=l916 lab=outn}
C {lab_pin.sym} 3580 480 0 0 {name=l917 lab=init_n}
C {lab_pin.sym} 3620 450 0 1 {name=l918 lab=xn}
C {lab_pin.sym} 3620 480 0 1 {name=l919 lab=vdda}
T {beside M46: the node sits mid-rail} 3660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 640 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 610 0 1 {name=l920 lab=outp}
C {lab_pin.sym} 3580 640 0 0 {name=l921 lab=init_h}
C {lab_pin.sym} 3620 670 0 1 {name=l922 lab=xp}
C {lab_pin.sym} 3620 640 0 1 {name=l923 lab=vss}
T {as M46} 3660 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 800 0 0 {name=M66 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 830 0 1 {name=l924 lab=outp}
C {lab_pin.sym} 3580 800 0 0 {name=l925 lab=init_n}
C {lab_pin.sym} 3620 770 0 1 {name=l926 lab=xp}
C {lab_pin.sym} 3620 800 0 1 {name=l927 lab=vdda}
T {as M47} 3660 790 0 0 0.2 0.2 {}
