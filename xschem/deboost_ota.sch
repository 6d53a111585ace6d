v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -320 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=IBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB w=7u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias diode, 2 units of 3.5/0.5} -40 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/rhigh.sym} 340 0 0 0 {name=RF w=0.5u l=100u m=1 b=0 model=rhigh spiceprefix=X body=VSSA}
T {320 kOhm, filters bias noise, short so that NB settles within the start-up time} 300 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 340 30 0 1 {name=l6 lab=NB}
C {sg13g2_pr/cap_cmim.sym} 680 0 0 0 {name=CF w=44.67u l=44.67u m=1 model=cap_cmim spiceprefix=X}
T {3 pF, corner near 160 kHz} 640 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -30 0 1 {name=l7 lab=NB}
C {lab_pin.sym} 680 30 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=M5 w=112u l=0.5u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 80 uA, 32 units: 3.1 to 11.8 V/us on CC, at least 3 times a linear full-scale step} 980 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 30 0 1 {name=l9 lab=CS}
C {lab_pin.sym} 1000 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 1040 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=M7 w=84u l=0.5u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {60 uA, 24 units; short L offsets M6 gds slope} 1320 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 1340 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 1380 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1380 0 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M1 w=120u l=0.5u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {60 um2 for 1/f, well on CS} 1660 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 30 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 1680 0 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 1720 -30 0 1 {name=l19 lab=S1}
C {lab_pin.sym} 1720 0 0 1 {name=l20 lab=CS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M2 w=120u l=0.5u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {60 um2 for 1/f, well on CS} -40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 290 0 1 {name=l21 lab=X1}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=S2}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=CS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 260 0 0 {name=M3 w=64u l=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror, Vgs near M6 Vgs} 300 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 230 0 1 {name=l25 lab=D1}
C {lab_pin.sym} 320 260 0 0 {name=l26 lab=D1}
C {lab_pin.sym} 360 290 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 360 260 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=M4 w=64u l=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror, Vgs near M6 Vgs} 640 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 230 0 1 {name=l29 lab=X1}
C {lab_pin.sym} 660 260 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 700 290 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 700 260 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 260 0 0 {name=M6 w=640u l=8u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion to 0.17 V; long L keeps gain within 3 dB} 980 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 230 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 1000 260 0 0 {name=l34 lab=X1}
C {lab_pin.sym} 1040 290 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 1040 260 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/rhigh.sym} 1360 260 0 0 {name=RZ w=1u l=1.5u m=1 b=0 model=rhigh spiceprefix=X body=VSSA}
T {2.4 kOhm, LHP zero above crossover} 1320 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 230 0 1 {name=l37 lab=X1}
C {lab_pin.sym} 1360 290 0 1 {name=l38 lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 1700 260 0 0 {name=CC w=75u l=75u m=1 model=cap_cmim spiceprefix=X}
T {8.5 pF, crossover 1.1 to 2.7 MHz} 1660 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 230 0 1 {name=l39 lab=NZ}
C {lab_pin.sym} 1700 290 0 1 {name=l40 lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 0 550 0 1 {name=l42 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 340 520 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l43 lab=INN}
C {lab_pin.sym} 340 550 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 680 520 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 490 0 1 {name=l45 lab=INP}
C {lab_pin.sym} 680 550 0 1 {name=l46 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1020 520 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1020 490 0 1 {name=l47 lab=X1}
C {lab_pin.sym} 1020 550 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1360 520 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1360 490 0 1 {name=l49 lab=CS}
C {lab_pin.sym} 1360 550 0 1 {name=l50 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1700 520 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l51 lab=IBIAS}
C {lab_pin.sym} 1700 550 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l53 lab=D1}
C {lab_pin.sym} 0 810 0 1 {name=l54 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 340 780 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l55 lab=NB}
C {lab_pin.sym} 340 810 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/rhigh.sym} 680 780 0 0 {name=RS1 w=1u l=1.8u m=1 b=0 model=rhigh spiceprefix=X body=VSSA}
T {2.8 kOhm degeneration: gm of the pair stays near its 20 uA value, so CC and the margins stay} 640 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 750 0 1 {name=l57 lab=S1}
C {lab_pin.sym} 680 810 0 1 {name=l58 lab=CS}
C {sg13g2_pr/rhigh.sym} 1020 780 0 0 {name=RS2 w=1u l=1.8u m=1 b=0 model=rhigh spiceprefix=X body=VSSA}
C {lab_pin.sym} 1020 750 0 1 {name=l59 lab=S2}
C {lab_pin.sym} 1020 810 0 1 {name=l60 lab=CS}
C {sg13g2_pr/cap_cpara.sym} 1360 780 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 750 0 1 {name=l61 lab=S1}
C {lab_pin.sym} 1360 810 0 1 {name=l62 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1700 780 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l63 lab=S2}
C {lab_pin.sym} 1700 810 0 1 {name=l64 lab=VSSA}
T {ANTI-WINDUP} 0 960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MW1 w=3.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.5 uA, one unit of M7} -40 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 1 {name=l65 lab=WINDUP}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=NB}
C {lab_pin.sym} 20 1010 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1040 0 0 {name=MW2 w=10u l=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two fingers of M6 against one unit of M7: WINDUP falls once X1 is about 30 mV above rest} 300 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1010 0 1 {name=l69 lab=WINDUP}
C {lab_pin.sym} 320 1040 0 0 {name=l70 lab=X1}
C {lab_pin.sym} 360 1070 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 360 1040 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1040 0 0 {name=MW3 w=10u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steers the tail into the mirror, so X1 stops near the trip while OUT sits on its rail} 640 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1070 0 1 {name=l73 lab=D1}
C {lab_pin.sym} 660 1040 0 0 {name=l74 lab=WINDUP}
C {lab_pin.sym} 700 1010 0 1 {name=l75 lab=CS}
C {lab_pin.sym} 700 1040 0 1 {name=l76 lab=CS}
C {sg13g2_pr/rhigh.sym} 1020 1040 0 0 {name=RH w=0.5u l=165u m=1 b=0 model=rhigh spiceprefix=X body=VSSA}
T {450 kOhm} 980 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1010 0 1 {name=l77 lab=WINDUP}
C {lab_pin.sym} 1020 1070 0 1 {name=l78 lab=HOLD}
C {sg13g2_pr/cap_cmim.sym} 1360 1040 0 0 {name=CH w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
T {1 pF: HOLD lags WINDUP by about 0.2 us as X1 comes back} 1320 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 1010 0 1 {name=l79 lab=HOLD}
C {lab_pin.sym} 1360 1070 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1040 0 0 {name=MW4 w=10u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {switch, on the supply side so that BOOST has a defined level at rest} 1660 1110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 1070 0 1 {name=l81 lab=BOOST}
C {lab_pin.sym} 1680 1040 0 0 {name=l82 lab=HOLD}
C {lab_pin.sym} 1720 1010 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 1720 1040 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MW5 w=28u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {at most 20 uA, a quarter of the tail, so MW3 still closes the clamp with the boost on; it adds to M1's share while the stage leaves the rail after a reset} -40 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1330 0 1 {name=l85 lab=D1}
C {lab_pin.sym} -20 1300 0 0 {name=l86 lab=NB}
C {lab_pin.sym} 20 1270 0 1 {name=l87 lab=BOOST}
C {lab_pin.sym} 20 1300 0 1 {name=l88 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 340 1300 0 0 {name=CW11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l89 lab=WINDUP}
C {lab_pin.sym} 340 1330 0 1 {name=l90 lab=VSSA}
