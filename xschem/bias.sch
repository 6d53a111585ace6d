v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {opin.sym} -400 -360 0 0 {name=p3 lab=IB_CSA}
C {opin.sym} -400 -340 0 0 {name=p4 lab=IB_DEB}
C {opin.sym} -400 -320 0 0 {name=p5 lab=IB_RST}
C {opin.sym} -400 -300 0 0 {name=p6 lab=VREF1T}
C {opin.sym} -400 -280 0 0 {name=p7 lab=VREF2T}
C {opin.sym} -400 -260 0 0 {name=p8 lab=VL}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core mirror, I0 = 2.5 uA} -40 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=VCN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MP2 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core mirror} 300 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 30 0 1 {name=l5 lab=GP}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=GP}
C {lab_pin.sym} 360 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MC0 w=10u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked on MN1, sets the cascode gates} 640 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=VCN}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=VCN}
C {lab_pin.sym} 700 30 0 1 {name=l11 lab=GN}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=MN1 w=40u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak inversion, gm R constant} 980 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=GN}
C {lab_pin.sym} 1000 0 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 1040 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 1040 0 0 1 {name=l16 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=MN2 w=160u l=0.5u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
T {K = 4; its DIBL trims the taps over corners} 1320 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -30 0 1 {name=l17 lab=GP}
C {lab_pin.sym} 1340 0 0 0 {name=l18 lab=GN}
C {lab_pin.sym} 1380 30 0 1 {name=l19 lab=NS}
C {lab_pin.sym} 1380 0 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/rhigh.sym} 1700 0 0 0 {name=RS w=1u l=14.6u m=1 b=0 model=rhigh spiceprefix=X body=VSSA}
T {22 kOhm, I0 R = n UT ln 4} 1660 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -30 0 1 {name=l21 lab=NS}
C {lab_pin.sym} 1700 30 0 1 {name=l22 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MS1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {releases X once MP1 conducts; VCN drives it far harder than the string tap at the slow, cold corner} -40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=X}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=VCN}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=VSSA}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 260 0 0 {name=MS2 w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off; leakage holds X high while the core is off} 300 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 290 0 1 {name=l27 lab=X}
C {lab_pin.sym} 320 260 0 0 {name=l28 lab=VDDA}
C {lab_pin.sym} 360 230 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 360 260 0 1 {name=l30 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 260 0 0 {name=MS3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up injector} 640 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 230 0 1 {name=l31 lab=XS}
C {lab_pin.sym} 660 260 0 0 {name=l32 lab=X}
C {lab_pin.sym} 700 290 0 1 {name=l33 lab=GN}
C {lab_pin.sym} 700 260 0 1 {name=l34 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1020 260 0 0 {name=CS1 w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
T {couples X up during the supply ramp} 980 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 230 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 1020 290 0 1 {name=l36 lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 260 0 0 {name=MP3 w=10u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {string feed, 5 I0} 1320 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 290 0 1 {name=l37 lab=VREF2T}
C {lab_pin.sym} 1340 260 0 0 {name=l38 lab=GP}
C {lab_pin.sym} 1380 230 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 1380 260 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 260 0 0 {name=MCL w=6.97u l=0.485u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp; its Vsg slope cancels the PTAT slope of the feed} 1660 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 290 0 1 {name=l41 lab=VSSA}
C {lab_pin.sym} 1680 260 0 0 {name=l42 lab=VSSA}
C {lab_pin.sym} 1720 230 0 1 {name=l43 lab=VREF2T}
C {lab_pin.sym} 1720 260 0 1 {name=l44 lab=VREF2T}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=RB w=0.5u l=3.98u m=1 b=0 model=rhigh spiceprefix=X body=VSSA}
T {string 44 kOhm, VREF1T at 0.70} -40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 490 0 1 {name=l45 lab=VREF2T}
C {lab_pin.sym} 0 550 0 1 {name=l46 lab=VREF1T}
C {sg13g2_pr/rhigh.sym} 340 520 0 0 {name=RC w=0.5u l=4.32u m=1 b=0 model=rhigh spiceprefix=X body=VSSA}
C {lab_pin.sym} 340 490 0 1 {name=l47 lab=VREF1T}
C {lab_pin.sym} 340 550 0 1 {name=l48 lab=VL}
C {sg13g2_pr/rhigh.sym} 680 520 0 0 {name=RD w=0.5u l=5.0u m=1 b=0 model=rhigh spiceprefix=X body=VSSA}
T {VL at 0.375} 640 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 490 0 1 {name=l49 lab=VL}
C {lab_pin.sym} 680 550 0 1 {name=l50 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 520 0 0 {name=MO1 w=80u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 x MN1, 5 uA} 980 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 490 0 1 {name=l51 lab=SK1}
C {lab_pin.sym} 1000 520 0 0 {name=l52 lab=GN}
C {lab_pin.sym} 1040 550 0 1 {name=l53 lab=VSSA}
C {lab_pin.sym} 1040 520 0 1 {name=l54 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 520 0 0 {name=MC1 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, sink Vds follows MN1 Vds} 1320 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 490 0 1 {name=l55 lab=IB_CSA}
C {lab_pin.sym} 1340 520 0 0 {name=l56 lab=VCN}
C {lab_pin.sym} 1380 550 0 1 {name=l57 lab=SK1}
C {lab_pin.sym} 1380 520 0 1 {name=l58 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 520 0 0 {name=MO2 w=80u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 x MN1, 5 uA} 1660 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 490 0 1 {name=l59 lab=SK2}
C {lab_pin.sym} 1680 520 0 0 {name=l60 lab=GN}
C {lab_pin.sym} 1720 550 0 1 {name=l61 lab=VSSA}
C {lab_pin.sym} 1720 520 0 1 {name=l62 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MC2 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, sink Vds follows MN1 Vds} -40 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 1 {name=l63 lab=IB_DEB}
C {lab_pin.sym} -20 780 0 0 {name=l64 lab=VCN}
C {lab_pin.sym} 20 810 0 1 {name=l65 lab=SK2}
C {lab_pin.sym} 20 780 0 1 {name=l66 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 780 0 0 {name=MO3 w=80u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 x MN1, 5 uA} 300 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 750 0 1 {name=l67 lab=SK3}
C {lab_pin.sym} 320 780 0 0 {name=l68 lab=GN}
C {lab_pin.sym} 360 810 0 1 {name=l69 lab=VSSA}
C {lab_pin.sym} 360 780 0 1 {name=l70 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 780 0 0 {name=MC3 w=20u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, sink Vds follows MN1 Vds} 640 850 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 750 0 1 {name=l71 lab=IB_RST}
C {lab_pin.sym} 660 780 0 0 {name=l72 lab=VCN}
C {lab_pin.sym} 700 810 0 1 {name=l73 lab=SK3}
C {lab_pin.sym} 700 780 0 1 {name=l74 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1020 780 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1020 750 0 1 {name=l75 lab=GN}
C {lab_pin.sym} 1020 810 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1360 780 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1360 750 0 1 {name=l77 lab=GP}
C {lab_pin.sym} 1360 810 0 1 {name=l78 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1700 780 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l79 lab=IB_CSA}
C {lab_pin.sym} 1700 810 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l81 lab=IB_DEB}
C {lab_pin.sym} 0 1070 0 1 {name=l82 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 340 1040 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l83 lab=IB_RST}
C {lab_pin.sym} 340 1070 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 680 1040 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 680 1010 0 1 {name=l85 lab=VREF1T}
C {lab_pin.sym} 680 1070 0 1 {name=l86 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1020 1040 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1020 1010 0 1 {name=l87 lab=VREF2T}
C {lab_pin.sym} 1020 1070 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1360 1040 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1360 1010 0 1 {name=l89 lab=VL}
C {lab_pin.sym} 1360 1070 0 1 {name=l90 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1700 1040 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l91 lab=VCN}
C {lab_pin.sym} 1700 1070 0 1 {name=l92 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l93 lab=X}
C {lab_pin.sym} 0 1330 0 1 {name=l94 lab=VSSA}
T {POWER-DOWN} -400 1500 0 0 0.2 0.2 {}
T {PD high stops the core, the string and every output, and precharges X so that the injector restarts the core when PD falls} -400 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPDI w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PD inverter, long for little crowbar current on a slow PD edge} -40 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1630 0 1 {name=l95 lab=PDB}
C {lab_pin.sym} -20 1600 0 0 {name=l96 lab=PD}
C {lab_pin.sym} 20 1570 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 20 1600 0 1 {name=l98 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1600 0 0 {name=MNDI w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PD inverter} 300 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1570 0 1 {name=l99 lab=PDB}
C {lab_pin.sym} 320 1600 0 0 {name=l100 lab=PD}
C {lab_pin.sym} 360 1630 0 1 {name=l101 lab=VSSA}
C {lab_pin.sym} 360 1600 0 1 {name=l102 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1600 0 0 {name=MPG w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {GP to VDDA: MP1, MP2 and the string feed off; long for little leakage into GP} 640 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1630 0 1 {name=l103 lab=GP}
C {lab_pin.sym} 660 1600 0 0 {name=l104 lab=PDB}
C {lab_pin.sym} 700 1570 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 700 1600 0 1 {name=l106 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1600 0 0 {name=MNG w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {GN to VSSA: MN1, MN2 and the output sinks off; long for little leakage out of GN} 980 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 1570 0 1 {name=l107 lab=GN}
C {lab_pin.sym} 1000 1600 0 0 {name=l108 lab=PD}
C {lab_pin.sym} 1040 1630 0 1 {name=l109 lab=VSSA}
C {lab_pin.sym} 1040 1600 0 1 {name=l110 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1600 0 0 {name=MS4 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens the injector in PD; twice MS3's width so it barely weakens it} 1320 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 1570 0 1 {name=l111 lab=GP}
C {lab_pin.sym} 1340 1600 0 0 {name=l112 lab=PDB}
C {lab_pin.sym} 1380 1630 0 1 {name=l113 lab=XS}
C {lab_pin.sym} 1380 1600 0 1 {name=l114 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1600 0 0 {name=MPX w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges X in PD; MS1 is off there, so a small device does} 1660 1670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 1630 0 1 {name=l115 lab=X}
C {lab_pin.sym} 1680 1600 0 0 {name=l116 lab=PDB}
C {lab_pin.sym} 1720 1570 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 1720 1600 0 1 {name=l118 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1860 0 0 {name=MPU1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB_CSA to VDDA: the load's pMOS diode and its mirrors off; long for little leakage into the pin} -40 1930 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1890 0 1 {name=l119 lab=IB_CSA}
C {lab_pin.sym} -20 1860 0 0 {name=l120 lab=PDB}
C {lab_pin.sym} 20 1830 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 20 1860 0 1 {name=l122 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1860 0 0 {name=MPU2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB_DEB to VDDA, as MPU1} 300 1930 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 1890 0 1 {name=l123 lab=IB_DEB}
C {lab_pin.sym} 320 1860 0 0 {name=l124 lab=PDB}
C {lab_pin.sym} 360 1830 0 1 {name=l125 lab=VDDA}
C {lab_pin.sym} 360 1860 0 1 {name=l126 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1860 0 0 {name=MPU3 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {IB_RST to VDDA, as MPU1} 640 1930 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1890 0 1 {name=l127 lab=IB_RST}
C {lab_pin.sym} 660 1860 0 0 {name=l128 lab=PDB}
C {lab_pin.sym} 700 1830 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 700 1860 0 1 {name=l130 lab=VDDA}
C {sg13g2_pr/cap_cpara.sym} 1020 1860 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l131 lab=PDB}
C {lab_pin.sym} 1020 1890 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1360 1860 0 0 {name=CW12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1360 1830 0 1 {name=l133 lab=XS}
C {lab_pin.sym} 1360 1890 0 1 {name=l134 lab=VSSA}
