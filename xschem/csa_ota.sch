v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -220 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=IBIAS}
T {INPUT PAIR AND TAIL} -400 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MT l=1u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDA}
T {30 units, 150 uA, vds margin 0.17 V at slow} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 -70 0 1 {name=l6 lab=FX}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=TAIL}
T {150 um2 for 1/f, gm/Id 22} -40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M2 l=0.5u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 420 -70 0 1 {name=l10 lab=FO}
C {lab_pin.sym} 420 -130 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=TAIL}
T {150 um2 for 1/f, gm/Id 22} 360 -60 0 0 0.2 0.2 {}
T {FOLDING SINKS AND CASCODES} -400 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=4u w=296u ng=37 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=VBN1}
C {lab_pin.sym} 20 270 0 1 {name=l14 lab=FX}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSSA}
T {37 fingers of MNB, gm/Id 17, long for 1/f} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN2 l=4u w=296u ng=37 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l17 lab=VBN1}
C {lab_pin.sym} 420 270 0 1 {name=l18 lab=FO}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=VSSA}
T {37 fingers of MNB, gm/Id 17, long for 1/f} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MC1 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l21 lab=VBN2}
C {lab_pin.sym} 20 470 0 1 {name=l22 lab=X}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=FX}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=VSSA}
T {weak inversion, gm/Id 25} -40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MC2 l=1u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l25 lab=VBNO}
C {lab_pin.sym} 420 470 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 420 530 0 1 {name=l27 lab=FO}
C {lab_pin.sym} 420 500 0 1 {name=l28 lab=VSSA}
T {gm/Id 25, gate from the booster} 360 540 0 0 0.2 0.2 {}
T {CASCODE MIRROR} 800 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP1 l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l29 lab=X}
C {lab_pin.sym} 820 -270 0 1 {name=l30 lab=PX}
C {lab_pin.sym} 820 -330 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 820 -300 0 1 {name=l32 lab=VDDA}
T {gm/Id 16, vdsat 0.14 V for the top of the swing} 760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP2 l=1u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l33 lab=X}
C {lab_pin.sym} 1220 -270 0 1 {name=l34 lab=PO}
C {lab_pin.sym} 1220 -330 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 1220 -300 0 1 {name=l36 lab=VDDA}
T {gm/Id 16, vdsat 0.14 V for the top of the swing} 1160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP3 l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l37 lab=VBP2}
C {lab_pin.sym} 820 -70 0 1 {name=l38 lab=X}
C {lab_pin.sym} 820 -130 0 1 {name=l39 lab=PX}
C {lab_pin.sym} 820 -100 0 1 {name=l40 lab=VDDA}
T {gm/Id 26, vdsat 0.11 V for the top of the swing} 760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP4 l=0.5u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l41 lab=VBP2}
C {lab_pin.sym} 1220 -70 0 1 {name=l42 lab=OUT}
C {lab_pin.sym} 1220 -130 0 1 {name=l43 lab=PO}
C {lab_pin.sym} 1220 -100 0 1 {name=l44 lab=VDDA}
T {gm/Id 26, vdsat 0.11 V for the top of the swing} 1160 -60 0 0 0.2 0.2 {}
T {COMPENSATION} 800 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=RC w=2e-6 l=1.3e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 800 330 0 1 {name=l46 lab=CX}
T {1 kOhm lead zero for the reset loop} 840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=CC model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l47 lab=CX}
C {lab_pin.sym} 800 530 0 1 {name=l48 lab=VSSA}
T {5 pF, GBW 42 MHz} 840 490 0 0 0.2 0.2 {}
T {BIAS} 1600 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MB0 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l49 lab=IBIAS}
C {lab_pin.sym} 1620 -270 0 1 {name=l50 lab=IBIAS}
C {lab_pin.sym} 1620 -330 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1620 -300 0 1 {name=l52 lab=VDDA}
T {unit, 5 uA} 1560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l53 lab=IBIAS}
C {lab_pin.sym} 2020 -270 0 1 {name=l54 lab=VBN1}
C {lab_pin.sym} 2020 -330 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 2020 -300 0 1 {name=l56 lab=VDDA}
T {unit, sink reference} 1960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MNBC l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l57 lab=VBN2}
C {lab_pin.sym} 2020 -130 0 1 {name=l58 lab=VBN1}
C {lab_pin.sym} 2020 -70 0 1 {name=l59 lab=NB}
C {lab_pin.sym} 2020 -100 0 1 {name=l60 lab=VSSA}
T {MC1 density, holds NB at the fold level} 1960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNB l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=l61 lab=VBN1}
C {lab_pin.sym} 2020 70 0 1 {name=l62 lab=NB}
C {lab_pin.sym} 2020 130 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 2020 100 0 1 {name=l64 lab=VSSA}
T {two sink fingers} 1960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MB2 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l65 lab=IBIAS}
C {lab_pin.sym} 2420 -270 0 1 {name=l66 lab=VBN2}
C {lab_pin.sym} 2420 -330 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 2420 -300 0 1 {name=l68 lab=VDDA}
T {quarter unit} 2360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MNB2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l69 lab=VBN2}
C {lab_pin.sym} 2420 -130 0 1 {name=l70 lab=VBN2}
C {lab_pin.sym} 2420 -70 0 1 {name=l71 lab=ZN}
C {lab_pin.sym} 2420 -100 0 1 {name=l72 lab=VSSA}
T {MC1 density} 2360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNA l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l73 lab=VBN2}
C {lab_pin.sym} 2420 70 0 1 {name=l74 lab=ZN}
C {lab_pin.sym} 2420 130 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 2420 100 0 1 {name=l76 lab=VSSA}
T {triode, puts the folds near the sink vdsat} 2360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MPA l=8u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -300 0 0 {name=l77 lab=VBP2}
C {lab_pin.sym} 2820 -270 0 1 {name=l78 lab=YP}
C {lab_pin.sym} 2820 -330 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 2820 -300 0 1 {name=l80 lab=VDDA}
T {triode, puts MP1 and MP2 near vdsat} 2760 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=MPB l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -100 0 0 {name=l81 lab=VBP2}
C {lab_pin.sym} 2820 -70 0 1 {name=l82 lab=VBP2}
C {lab_pin.sym} 2820 -130 0 1 {name=l83 lab=YP}
C {lab_pin.sym} 2820 -100 0 1 {name=l84 lab=VDDA}
T {MP3 density} 2760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MNS l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 100 0 0 {name=l85 lab=VBN1}
C {lab_pin.sym} 2820 70 0 1 {name=l86 lab=VBP2}
C {lab_pin.sym} 2820 130 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 2820 100 0 1 {name=l88 lab=VSSA}
T {quarter of MNB} 2760 140 0 0 0.2 0.2 {}
T {CASCODE BOOSTER} 1600 300 0 0 0.2 0.2 {}
T {Holds FO on FX, so bias noise reaching FX cancels at OUT} 1600 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MBT l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l89 lab=IBIAS}
C {lab_pin.sym} 1620 430 0 1 {name=l90 lab=BS}
C {lab_pin.sym} 1620 370 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 1620 400 0 1 {name=l92 lab=VDDA}
T {unit, 5 uA} 1560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=PB1 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l93 lab=FX}
C {lab_pin.sym} 1620 630 0 1 {name=l94 lab=BD}
C {lab_pin.sym} 1620 570 0 1 {name=l95 lab=BS}
C {lab_pin.sym} 1620 600 0 1 {name=l96 lab=VDDA}
T {well on VDDA lifts the source above VBNO} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=PB2 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l97 lab=FO}
C {lab_pin.sym} 2020 630 0 1 {name=l98 lab=VBNO}
C {lab_pin.sym} 2020 570 0 1 {name=l99 lab=BS}
C {lab_pin.sym} 2020 600 0 1 {name=l100 lab=VDDA}
T {well on VDDA lifts the source above VBNO} 1960 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=NB1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l101 lab=BD}
C {lab_pin.sym} 1620 770 0 1 {name=l102 lab=BD}
C {lab_pin.sym} 1620 830 0 1 {name=l103 lab=VSSA}
C {lab_pin.sym} 1620 800 0 1 {name=l104 lab=VSSA}
T {long for gain} 1560 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=NB2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l105 lab=BD}
C {lab_pin.sym} 2020 770 0 1 {name=l106 lab=VBNO}
C {lab_pin.sym} 2020 830 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 2020 800 0 1 {name=l108 lab=VSSA}
T {long for gain} 1960 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 700 0 0 {name=CB model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 670 0 1 {name=l109 lab=VBNO}
C {lab_pin.sym} 2400 730 0 1 {name=l110 lab=VSSA}
T {1 pF keeps the booster below the reset crossover} 2440 690 0 0 0.2 0.2 {}
T {ESTIMATED WIRE LOADS} -400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 800 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -400 770 0 1 {name=l111 lab=INN}
C {lab_pin.sym} -400 830 0 1 {name=l112 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -280 800 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -280 770 0 1 {name=l113 lab=INP}
C {lab_pin.sym} -280 830 0 1 {name=l114 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -160 800 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -160 770 0 1 {name=l115 lab=OUT}
C {lab_pin.sym} -160 830 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -40 800 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -40 770 0 1 {name=l117 lab=IBIAS}
C {lab_pin.sym} -40 830 0 1 {name=l118 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 80 800 0 0 {name=CW5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 80 770 0 1 {name=l119 lab=TAIL}
C {lab_pin.sym} 80 830 0 1 {name=l120 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l121 lab=FX}
C {lab_pin.sym} 200 830 0 1 {name=l122 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 320 800 0 0 {name=CW7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l123 lab=FO}
C {lab_pin.sym} 320 830 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 440 800 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l125 lab=X}
C {lab_pin.sym} 440 830 0 1 {name=l126 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 560 800 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 770 0 1 {name=l127 lab=VBNO}
C {lab_pin.sym} 560 830 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 680 800 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 680 770 0 1 {name=l129 lab=VBN1}
C {lab_pin.sym} 680 830 0 1 {name=l130 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l131 lab=VBN2}
C {lab_pin.sym} 800 830 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 920 800 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l133 lab=VBP2}
C {lab_pin.sym} 920 830 0 1 {name=l134 lab=VSSA}
