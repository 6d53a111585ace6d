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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MT l=0.3u w=63u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=GT}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDDA}
T {30 units, 150 uA, short to keep its gate leakage drop on RF small} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.75u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 -70 0 1 {name=l6 lab=FX}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=TAIL}
T {4x the area of M2: lower 1/f, and its gate charge on the hold cancels the tail coupling of M2} -40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M2 l=0.3u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 420 -70 0 1 {name=l10 lab=FO}
C {lab_pin.sym} 420 -130 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=TAIL}
T {short and narrow: gate shot noise against 1/f, gm/Id 22} 360 -60 0 0 0.2 0.2 {}
T {FOLDING SINKS AND CASCODES} -400 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=4u w=280u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l13 lab=VBN1}
C {lab_pin.sym} 20 270 0 1 {name=l14 lab=FX}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSSA}
T {17.5 MNB units, long for 1/f} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN2 l=4u w=280u ng=35 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l17 lab=VBN1}
C {lab_pin.sym} 420 270 0 1 {name=l18 lab=FO}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=VSSA}
T {17.5 MNB units, long for 1/f} 360 340 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 800 500 0 0 {name=CC1 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l295 lab=CX}
C {lab_pin.sym} 800 530 0 1 {name=l296 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 860 500 0 0 {name=CC2 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 470 0 1 {name=l297 lab=CX}
C {lab_pin.sym} 860 530 0 1 {name=l298 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 920 500 0 0 {name=CC3 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l299 lab=CX}
C {lab_pin.sym} 920 530 0 1 {name=l300 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 980 500 0 0 {name=CC4 model=cap_cmim w=28.85e-6 l=28.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 470 0 1 {name=l301 lab=CX}
C {lab_pin.sym} 980 530 0 1 {name=l302 lab=VSSA}
T {four units, 5 pF, GBW 41 MHz} 840 490 0 0 0.2 0.2 {}
T {BIAS} 1600 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MB0 l=0.3u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -300 0 0 {name=l49 lab=IBIAS}
C {lab_pin.sym} 1620 -270 0 1 {name=l50 lab=IBIAS}
C {lab_pin.sym} 1620 -330 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1620 -300 0 1 {name=l52 lab=VDDA}
T {unit, 5 uA} 1560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MB1 l=0.3u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l53 lab=GS}
C {lab_pin.sym} 2020 -270 0 1 {name=l54 lab=VBN1D}
C {lab_pin.sym} 2020 -330 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 2020 -300 0 1 {name=l56 lab=VDDA}
T {unit, sink reference} 1960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MNBC l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l57 lab=VBN2D}
C {lab_pin.sym} 2020 -130 0 1 {name=l58 lab=VBN1D}
C {lab_pin.sym} 2020 -70 0 1 {name=l59 lab=NB}
C {lab_pin.sym} 2020 -100 0 1 {name=l60 lab=VSSA}
T {MC1 density, holds NB at the fold level, gate ahead of RG for a fast start} 1960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNB l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=l61 lab=VBN1D}
C {lab_pin.sym} 2020 70 0 1 {name=l62 lab=NB}
C {lab_pin.sym} 2020 130 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 2020 100 0 1 {name=l64 lab=VSSA}
T {two sink fingers} 1960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MB2 l=2u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l65 lab=GS}
C {lab_pin.sym} 2420 -270 0 1 {name=l66 lab=VBN2D}
C {lab_pin.sym} 2420 -330 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 2420 -300 0 1 {name=l68 lab=VDDA}
T {about 0.4 unit, 1.9 uA} 2360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MNB2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l69 lab=VBN2D}
C {lab_pin.sym} 2420 -130 0 1 {name=l70 lab=VBN2D}
C {lab_pin.sym} 2420 -70 0 1 {name=l71 lab=ZN}
C {lab_pin.sym} 2420 -100 0 1 {name=l72 lab=VSSA}
T {MC1 density} 2360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNA l=4u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l73 lab=VBN2D}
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
T {BIAS FILTERS} 1600 300 0 0 0.2 0.2 {}
T {IBIAS noise reaches IN through the tail and the folds, so every mirror gate is filtered} 1600 330 0 0 0.2 0.2 {}
T {FILTER RESISTORS} 1600 2200 0 0 0.2 0.2 {}
T {Long resistors are drawn as series segments of about 300 um, each with its own body terminal} 1600 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 2300 0 0 {name=RF1 w=0.5e-6 l=308.5e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2270 0 1 {name=l89 lab=IBIAS}
C {lab_pin.sym} 1600 2330 0 1 {name=l90 lab=RF_1}
T {4.6 MOhm, 6 kHz with CF} 1640 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1660 2300 0 0 {name=RF2 w=0.5e-6 l=308.5e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 2270 0 1 {name=l91 lab=RF_1}
C {lab_pin.sym} 1660 2330 0 1 {name=l92 lab=RF_2}
C {sg13g2_pr/rhigh.sym} 1720 2300 0 0 {name=RF3 w=0.5e-6 l=308.5e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 2270 0 1 {name=l93 lab=RF_2}
C {lab_pin.sym} 1720 2330 0 1 {name=l94 lab=RF_3}
C {sg13g2_pr/rhigh.sym} 1780 2300 0 0 {name=RF4 w=0.5e-6 l=308.5e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 2270 0 1 {name=l95 lab=RF_3}
C {lab_pin.sym} 1780 2330 0 1 {name=l96 lab=RF_4}
C {sg13g2_pr/rhigh.sym} 1840 2300 0 0 {name=RF5 w=0.5e-6 l=308.5e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 2270 0 1 {name=l97 lab=RF_4}
C {lab_pin.sym} 1840 2330 0 1 {name=l98 lab=GT}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CF1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l287 lab=GT}
C {lab_pin.sym} 1600 630 0 1 {name=l288 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1660 600 0 0 {name=CF2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 570 0 1 {name=l289 lab=GT}
C {lab_pin.sym} 1660 630 0 1 {name=l290 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1720 600 0 0 {name=CF3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 1 {name=l291 lab=GT}
C {lab_pin.sym} 1720 630 0 1 {name=l292 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 1780 600 0 0 {name=CF4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=l293 lab=GT}
C {lab_pin.sym} 1780 630 0 1 {name=l294 lab=VDDA}
T {four 30 um units, 5.4 pF to VDDA, so the supply still tracks} 1640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 2500 0 0 {name=RK w=0.5e-6 l=242.5e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2470 0 1 {name=l131 lab=VBN1D}
C {lab_pin.sym} 1600 2530 0 1 {name=l132 lab=VBN1}
T {0.8 MOhm, 16 kHz with the sink gates; low for their gate leakage, and short so that the sinks follow a slow supply ramp} 1640 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 2700 0 0 {name=RG1 w=0.5e-6 l=309e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2670 0 1 {name=l133 lab=VBN2D}
C {lab_pin.sym} 1600 2730 0 1 {name=l134 lab=RG_1}
T {2.7 MOhm, 43 kHz with CG} 1640 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1660 2700 0 0 {name=RG2 w=0.5e-6 l=309e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 2670 0 1 {name=l135 lab=RG_1}
C {lab_pin.sym} 1660 2730 0 1 {name=l136 lab=RG_2}
C {sg13g2_pr/rhigh.sym} 1720 2700 0 0 {name=RG3 w=0.5e-6 l=309e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 2670 0 1 {name=l137 lab=RG_2}
C {lab_pin.sym} 1720 2730 0 1 {name=l138 lab=VBN2}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=CG model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l153 lab=VBN2}
C {lab_pin.sym} 2400 630 0 1 {name=l154 lab=VSSA}
T {1.35 pF} 2440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 2900 0 0 {name=RS1 w=0.5e-6 l=308.5e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2870 0 1 {name=l155 lab=GT}
C {lab_pin.sym} 1600 2930 0 1 {name=l156 lab=RS_1}
T {4.6 MOhm, 26 kHz with CS} 1640 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1660 2900 0 0 {name=RS2 w=0.5e-6 l=308.5e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 2870 0 1 {name=l157 lab=RS_1}
C {lab_pin.sym} 1660 2930 0 1 {name=l158 lab=RS_2}
C {sg13g2_pr/rhigh.sym} 1720 2900 0 0 {name=RS3 w=0.5e-6 l=308.5e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 2870 0 1 {name=l159 lab=RS_2}
C {lab_pin.sym} 1720 2930 0 1 {name=l160 lab=RS_3}
C {sg13g2_pr/rhigh.sym} 1780 2900 0 0 {name=RS4 w=0.5e-6 l=308.5e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 2870 0 1 {name=l161 lab=RS_3}
C {lab_pin.sym} 1780 2930 0 1 {name=l162 lab=RS_4}
C {sg13g2_pr/rhigh.sym} 1840 2900 0 0 {name=RS5 w=0.5e-6 l=308.5e-6 model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 2870 0 1 {name=l163 lab=RS_4}
C {lab_pin.sym} 1840 2930 0 1 {name=l164 lab=GS}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CS model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l195 lab=GS}
C {lab_pin.sym} 2800 630 0 1 {name=l196 lab=VDDA}
T {1.35 pF to VDDA} 2840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 900 0 0 {name=MSS l=1u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 900 0 0 {name=l197 lab=TMB}
C {lab_pin.sym} 3220 930 0 1 {name=l198 lab=GS}
C {lab_pin.sym} 3220 870 0 1 {name=l199 lab=GT}
C {lab_pin.sym} 3220 900 0 1 {name=l200 lab=VDDA}
T {shorts RS until TM falls; a quarter of the nMOS half, since its channel charge kicks GS at release} 3160 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 900 0 0 {name=MSSN l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 900 0 0 {name=l201 lab=TM}
C {lab_pin.sym} 3620 870 0 1 {name=l202 lab=GS}
C {lab_pin.sym} 3620 930 0 1 {name=l203 lab=GT}
C {lab_pin.sym} 3620 900 0 1 {name=l204 lab=VSSA}
T {shorts RS until TM falls} 3560 940 0 0 0.2 0.2 {}
T {START-UP BYPASS} 1600 800 0 0 0.2 0.2 {}
T {MPU holds TM at VDDA while no bias current flows, at power-up and in power-down, so the filter resistors stay shorted until MTD discharges TM} 1600 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MSU l=1u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l205 lab=TMB}
C {lab_pin.sym} 1620 930 0 1 {name=l206 lab=GT}
C {lab_pin.sym} 1620 870 0 1 {name=l207 lab=IBIAS}
C {lab_pin.sym} 1620 900 0 1 {name=l208 lab=VDDA}
T {shorts RF until TM falls; a quarter of the nMOS half, since its channel charge kicks GT at release} 1560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MSUN l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l209 lab=TM}
C {lab_pin.sym} 2020 870 0 1 {name=l210 lab=GT}
C {lab_pin.sym} 2020 930 0 1 {name=l211 lab=IBIAS}
C {lab_pin.sym} 2020 900 0 1 {name=l212 lab=VSSA}
T {shorts RF until TM falls} 1960 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=MSK l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=l213 lab=TM}
C {lab_pin.sym} 2420 870 0 1 {name=l214 lab=VBN1}
C {lab_pin.sym} 2420 930 0 1 {name=l215 lab=VBN1D}
C {lab_pin.sym} 2420 900 0 1 {name=l216 lab=VSSA}
T {shorts RK until TM falls, long for a low Vth} 2360 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MSG l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 900 0 0 {name=l217 lab=TM}
C {lab_pin.sym} 2820 870 0 1 {name=l218 lab=VBN2}
C {lab_pin.sym} 2820 930 0 1 {name=l219 lab=VBN2D}
C {lab_pin.sym} 2820 900 0 1 {name=l220 lab=VSSA}
T {shorts RG until TM falls, long for a low Vth} 2760 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1100 0 0 {name=CT model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 1 {name=l221 lab=TM}
C {lab_pin.sym} 1600 1130 0 1 {name=l222 lab=VDDA}
T {0.34 pF timer capacitance, releases the filters 5 to 10 us after the bias starts} 1640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=MTD l=40u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1100 0 0 {name=l223 lab=VBN1D}
C {lab_pin.sym} 2020 1070 0 1 {name=l224 lab=TM}
C {lab_pin.sym} 2020 1130 0 1 {name=l225 lab=VSSA}
C {lab_pin.sym} 2020 1100 0 1 {name=l226 lab=VSSA}
T {weak sink, on once VBN1D is up} 1960 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=MIP l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1100 0 0 {name=l227 lab=TM}
C {lab_pin.sym} 2420 1130 0 1 {name=l228 lab=TMB}
C {lab_pin.sym} 2420 1070 0 1 {name=l229 lab=VDDA}
C {lab_pin.sym} 2420 1100 0 1 {name=l230 lab=VDDA}
T {long, little crowbar current} 2360 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1100 0 0 {name=MIN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1100 0 0 {name=l231 lab=TM}
C {lab_pin.sym} 2820 1070 0 1 {name=l232 lab=TMB}
C {lab_pin.sym} 2820 1130 0 1 {name=l233 lab=VSSA}
C {lab_pin.sym} 2820 1100 0 1 {name=l234 lab=VSSA}
T {long, little crowbar current} 2760 1140 0 0 0.2 0.2 {}
T {CASCODE BOOSTER} 1600 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MBT l=0.3u w=4.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1600 0 0 {name=l235 lab=GS}
C {lab_pin.sym} 1620 1630 0 1 {name=l236 lab=BS}
C {lab_pin.sym} 1620 1570 0 1 {name=l237 lab=VDDA}
C {lab_pin.sym} 1620 1600 0 1 {name=l238 lab=VDDA}
T {two units, 10 uA} 1560 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=PB1 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l239 lab=FX}
C {lab_pin.sym} 1620 1830 0 1 {name=l240 lab=BD}
C {lab_pin.sym} 1620 1770 0 1 {name=l241 lab=BS}
C {lab_pin.sym} 1620 1800 0 1 {name=l242 lab=VDDA}
T {well on VDDA lifts the source above VBNO} 1560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=PB2 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l243 lab=FO}
C {lab_pin.sym} 2020 1830 0 1 {name=l244 lab=VBNO}
C {lab_pin.sym} 2020 1770 0 1 {name=l245 lab=BS}
C {lab_pin.sym} 2020 1800 0 1 {name=l246 lab=VDDA}
T {well on VDDA lifts the source above VBNO} 1960 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=NB1 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2000 0 0 {name=l247 lab=BD}
C {lab_pin.sym} 1620 1970 0 1 {name=l248 lab=BD}
C {lab_pin.sym} 1620 2030 0 1 {name=l249 lab=VSSA}
C {lab_pin.sym} 1620 2000 0 1 {name=l250 lab=VSSA}
T {low gm, little booster noise} 1560 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=NB2 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2000 0 0 {name=l251 lab=BD}
C {lab_pin.sym} 2020 1970 0 1 {name=l252 lab=VBNO}
C {lab_pin.sym} 2020 2030 0 1 {name=l253 lab=VSSA}
C {lab_pin.sym} 2020 2000 0 1 {name=l254 lab=VSSA}
T {low gm, little booster noise} 1960 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1900 0 0 {name=CB model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1870 0 1 {name=l255 lab=VBNO}
C {lab_pin.sym} 2400 1930 0 1 {name=l256 lab=VSSA}
T {1 pF keeps the booster below the reset crossover} 2440 1890 0 0 0.2 0.2 {}
T {BIAS DETECTOR} 1600 1200 0 0 0.2 0.2 {}
T {DET is low while IBIAS carries no current, which re-arms the bypass and holds OUT at VSSA} 1600 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MBD l=0.3u w=2.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1300 0 0 {name=l303 lab=IBIAS}
C {lab_pin.sym} 1620 1330 0 1 {name=l304 lab=DET}
C {lab_pin.sym} 1620 1270 0 1 {name=l305 lab=VDDA}
C {lab_pin.sym} 1620 1300 0 1 {name=l306 lab=VDDA}
T {one unit, 2.6 to 10 uA, at least 2.6 times MDS at every corner} 1560 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MDS l=40u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1300 0 0 {name=l307 lab=VDDA}
C {lab_pin.sym} 2020 1270 0 1 {name=l308 lab=DET}
C {lab_pin.sym} 2020 1330 0 1 {name=l309 lab=VSSA}
C {lab_pin.sym} 2020 1300 0 1 {name=l310 lab=VSSA}
T {weak sink that needs no bias, about 1 uA; 0.3 um wide, because the Magic generator breaks the Metal1 rules on a narrower one} 1960 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1300 0 0 {name=MPU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1300 0 0 {name=l311 lab=DET}
C {lab_pin.sym} 2420 1330 0 1 {name=l312 lab=TM}
C {lab_pin.sym} 2420 1270 0 1 {name=l313 lab=VDDA}
C {lab_pin.sym} 2420 1300 0 1 {name=l314 lab=VDDA}
T {arms the bypass; long for little leakage into TM} 2360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1300 0 0 {name=MIPD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1300 0 0 {name=l315 lab=DET}
C {lab_pin.sym} 2820 1330 0 1 {name=l316 lab=DETB}
C {lab_pin.sym} 2820 1270 0 1 {name=l317 lab=VDDA}
C {lab_pin.sym} 2820 1300 0 1 {name=l318 lab=VDDA}
T {long, little crowbar current} 2760 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1300 0 0 {name=MIND l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 1300 0 0 {name=l319 lab=DET}
C {lab_pin.sym} 3220 1270 0 1 {name=l320 lab=DETB}
C {lab_pin.sym} 3220 1330 0 1 {name=l321 lab=VSSA}
C {lab_pin.sym} 3220 1300 0 1 {name=l322 lab=VSSA}
T {long, little crowbar current} 3160 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1300 0 0 {name=MOD l=16u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 1300 0 0 {name=l323 lab=DETB}
C {lab_pin.sym} 3620 1270 0 1 {name=l324 lab=OUT}
C {lab_pin.sym} 3620 1330 0 1 {name=l325 lab=VSSA}
C {lab_pin.sym} 3620 1300 0 1 {name=l326 lab=VSSA}
T {holds OUT, and IN through S1, near VSSA against leakage; weak, so that it never fights the output stage on the way to an operating point} 3560 1340 0 0 0.2 0.2 {}
