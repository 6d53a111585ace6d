v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=MID}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VZ}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VG}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=SH1}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=SH2}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=TRIM0}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=TRIM1}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=TRIM2}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=VSSA}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RZ w=0.5u l=351.46u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=MID}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=NZ2}
T {Rz fixed part, 51 r (r = Ru/14)} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 0 0 0 {name=RT2 w=0.5u l=48.15u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=NZ2}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=NZ1}
T {trim Ru/2, 7 r} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 0 0 0 {name=RT1 w=0.5u l=24.03u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=NZ1}
C {lab_pin.sym} 840 30 0 1 {name=l6 lab=NZ0}
T {trim Ru/4} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 0 0 0 {name=RT0 w=0.5u l=11.965u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 lab=NZ0}
C {lab_pin.sym} 1260 30 0 1 {name=l8 lab=VZ}
T {trim Ru/8, 3 % step} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 0 0 0 {name=R1 w=0.5u l=96.41u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l9 lab=VZ}
C {lab_pin.sym} 1680 30 0 1 {name=l10 lab=VG}
T {R1 = Ru = 14 r, 312.5 k} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=RP w=0.5u l=199.81u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 2100 30 0 1 {name=l12 lab=VG}
T {Rp = 29 r, Rp/R1 = 2(1+g)} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RS1 w=0.5u l=24.03u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=VZ}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=SH1}
T {R1/4 reset shunt} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 200 0 0 {name=RS2 w=0.5u l=49.88u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 420 230 0 1 {name=l16 lab=SH2}
T {Rp/4 reset shunt} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MT0N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l17 lab=NZ0}
C {lab_pin.sym} 820 200 0 0 {name=l18 lab=TRIM0B}
C {lab_pin.sym} 860 230 0 1 {name=l19 lab=VZ}
C {lab_pin.sym} 860 200 0 1 {name=l20 lab=VSSA}
T {gate short, 1 k at 0.5 V} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=MT0P l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l21 lab=NZ0}
C {lab_pin.sym} 1240 200 0 0 {name=l22 lab=TRIM0}
C {lab_pin.sym} 1280 170 0 1 {name=l23 lab=VZ}
C {lab_pin.sym} 1280 200 0 1 {name=l24 lab=VDDA}
T {carries the top of VZ} 1300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l25 lab=TRIM0B}
C {lab_pin.sym} 1660 200 0 0 {name=l26 lab=TRIM0}
C {lab_pin.sym} 1700 230 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 1700 200 0 1 {name=l28 lab=VSSA}
T {static, minimum} 1720 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l29 lab=TRIM0B}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=TRIM0}
C {lab_pin.sym} 2120 170 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 2120 200 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT1N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=NZ1}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=TRIM1B}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=NZ0}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSSA}
T {gate short, 1 k at 0.5 V} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=MT1P l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l37 lab=NZ1}
C {lab_pin.sym} 400 400 0 0 {name=l38 lab=TRIM1}
C {lab_pin.sym} 440 370 0 1 {name=l39 lab=NZ0}
C {lab_pin.sym} 440 400 0 1 {name=l40 lab=VDDA}
T {carries the top of VZ} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l41 lab=TRIM1B}
C {lab_pin.sym} 820 400 0 0 {name=l42 lab=TRIM1}
C {lab_pin.sym} 860 430 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 860 400 0 1 {name=l44 lab=VSSA}
T {static, minimum} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l45 lab=TRIM1B}
C {lab_pin.sym} 1240 400 0 0 {name=l46 lab=TRIM1}
C {lab_pin.sym} 1280 370 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1280 400 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=MT2N l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l49 lab=NZ2}
C {lab_pin.sym} 1660 400 0 0 {name=l50 lab=TRIM2B}
C {lab_pin.sym} 1700 430 0 1 {name=l51 lab=NZ1}
C {lab_pin.sym} 1700 400 0 1 {name=l52 lab=VSSA}
T {gate short, 1 k at 0.5 V} 1720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MT2P l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 1 {name=l53 lab=NZ2}
C {lab_pin.sym} 2080 400 0 0 {name=l54 lab=TRIM2}
C {lab_pin.sym} 2120 370 0 1 {name=l55 lab=NZ1}
C {lab_pin.sym} 2120 400 0 1 {name=l56 lab=VDDA}
T {carries the top of VZ} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l57 lab=TRIM2B}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=TRIM2}
C {lab_pin.sym} 20 630 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=VSSA}
T {static, minimum} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l61 lab=TRIM2B}
C {lab_pin.sym} 400 600 0 0 {name=l62 lab=TRIM2}
C {lab_pin.sym} 440 570 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 440 600 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 840 600 0 0 {name=CF_0 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l65 lab=MID}
C {lab_pin.sym} 840 630 0 1 {name=l66 lab=IN}
T {Cf 14 Cu, 5 mV/fC at VZ; bottom plate on IN} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 600 0 0 {name=CF_1 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 1 {name=l67 lab=MID}
C {lab_pin.sym} 1260 630 0 1 {name=l68 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 1680 600 0 0 {name=CF_2 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 570 0 1 {name=l69 lab=MID}
C {lab_pin.sym} 1680 630 0 1 {name=l70 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=CF_3 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l71 lab=MID}
C {lab_pin.sym} 2100 630 0 1 {name=l72 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CF_4 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l73 lab=MID}
C {lab_pin.sym} 0 830 0 1 {name=l74 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 420 800 0 0 {name=CF_5 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l75 lab=MID}
C {lab_pin.sym} 420 830 0 1 {name=l76 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 840 800 0 0 {name=CF_6 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 770 0 1 {name=l77 lab=MID}
C {lab_pin.sym} 840 830 0 1 {name=l78 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 1260 800 0 0 {name=CF_7 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 770 0 1 {name=l79 lab=MID}
C {lab_pin.sym} 1260 830 0 1 {name=l80 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 1680 800 0 0 {name=CF_8 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 770 0 1 {name=l81 lab=MID}
C {lab_pin.sym} 1680 830 0 1 {name=l82 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CF_9 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l83 lab=MID}
C {lab_pin.sym} 2100 830 0 1 {name=l84 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CF_10 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l85 lab=MID}
C {lab_pin.sym} 0 1030 0 1 {name=l86 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 420 1000 0 0 {name=CF_11 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l87 lab=MID}
C {lab_pin.sym} 420 1030 0 1 {name=l88 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 840 1000 0 0 {name=CF_12 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 970 0 1 {name=l89 lab=MID}
C {lab_pin.sym} 840 1030 0 1 {name=l90 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 1260 1000 0 0 {name=CF_13 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l91 lab=MID}
C {lab_pin.sym} 1260 1030 0 1 {name=l92 lab=IN}
C {sg13g2_pr/cap_cmim.sym} 1680 1000 0 0 {name=CZ_0 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 970 0 1 {name=l93 lab=MID}
C {lab_pin.sym} 1680 1030 0 1 {name=l94 lab=VZ}
T {Cz = Cf, boost of 2} 1720 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1000 0 0 {name=CZ_1 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l95 lab=MID}
C {lab_pin.sym} 2100 1030 0 1 {name=l96 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CZ_2 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l97 lab=MID}
C {lab_pin.sym} 0 1230 0 1 {name=l98 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 420 1200 0 0 {name=CZ_3 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l99 lab=MID}
C {lab_pin.sym} 420 1230 0 1 {name=l100 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 840 1200 0 0 {name=CZ_4 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1170 0 1 {name=l101 lab=MID}
C {lab_pin.sym} 840 1230 0 1 {name=l102 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1260 1200 0 0 {name=CZ_5 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 1 {name=l103 lab=MID}
C {lab_pin.sym} 1260 1230 0 1 {name=l104 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1680 1200 0 0 {name=CZ_6 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1170 0 1 {name=l105 lab=MID}
C {lab_pin.sym} 1680 1230 0 1 {name=l106 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=CZ_7 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l107 lab=MID}
C {lab_pin.sym} 2100 1230 0 1 {name=l108 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CZ_8 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l109 lab=MID}
C {lab_pin.sym} 0 1430 0 1 {name=l110 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 420 1400 0 0 {name=CZ_9 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l111 lab=MID}
C {lab_pin.sym} 420 1430 0 1 {name=l112 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 840 1400 0 0 {name=CZ_10 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1370 0 1 {name=l113 lab=MID}
C {lab_pin.sym} 840 1430 0 1 {name=l114 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1260 1400 0 0 {name=CZ_11 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1370 0 1 {name=l115 lab=MID}
C {lab_pin.sym} 1260 1430 0 1 {name=l116 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1680 1400 0 0 {name=CZ_12 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1370 0 1 {name=l117 lab=MID}
C {lab_pin.sym} 1680 1430 0 1 {name=l118 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 2100 1400 0 0 {name=CZ_13 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l119 lab=MID}
C {lab_pin.sym} 2100 1430 0 1 {name=l120 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C1_0 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l121 lab=VG}
C {lab_pin.sym} 0 1630 0 1 {name=l122 lab=VZ}
T {C1 58 Cu = (1+g) Cp, R1 C1 = Rz Cz} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1600 0 0 {name=C1_1 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l123 lab=VG}
C {lab_pin.sym} 420 1630 0 1 {name=l124 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 840 1600 0 0 {name=C1_2 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1570 0 1 {name=l125 lab=VG}
C {lab_pin.sym} 840 1630 0 1 {name=l126 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1260 1600 0 0 {name=C1_3 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 1 {name=l127 lab=VG}
C {lab_pin.sym} 1260 1630 0 1 {name=l128 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1680 1600 0 0 {name=C1_4 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 1 {name=l129 lab=VG}
C {lab_pin.sym} 1680 1630 0 1 {name=l130 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 2100 1600 0 0 {name=C1_5 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l131 lab=VG}
C {lab_pin.sym} 2100 1630 0 1 {name=l132 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C1_6 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l133 lab=VG}
C {lab_pin.sym} 0 1830 0 1 {name=l134 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 420 1800 0 0 {name=C1_7 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l135 lab=VG}
C {lab_pin.sym} 420 1830 0 1 {name=l136 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 840 1800 0 0 {name=C1_8 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1770 0 1 {name=l137 lab=VG}
C {lab_pin.sym} 840 1830 0 1 {name=l138 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1260 1800 0 0 {name=C1_9 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 1 {name=l139 lab=VG}
C {lab_pin.sym} 1260 1830 0 1 {name=l140 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1680 1800 0 0 {name=C1_10 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 1 {name=l141 lab=VG}
C {lab_pin.sym} 1680 1830 0 1 {name=l142 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 2100 1800 0 0 {name=C1_11 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 1 {name=l143 lab=VG}
C {lab_pin.sym} 2100 1830 0 1 {name=l144 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=C1_12 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l145 lab=VG}
C {lab_pin.sym} 0 2030 0 1 {name=l146 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 420 2000 0 0 {name=C1_13 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l147 lab=VG}
C {lab_pin.sym} 420 2030 0 1 {name=l148 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 840 2000 0 0 {name=C1_14 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1970 0 1 {name=l149 lab=VG}
C {lab_pin.sym} 840 2030 0 1 {name=l150 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1260 2000 0 0 {name=C1_15 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 1 {name=l151 lab=VG}
C {lab_pin.sym} 1260 2030 0 1 {name=l152 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1680 2000 0 0 {name=C1_16 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1970 0 1 {name=l153 lab=VG}
C {lab_pin.sym} 1680 2030 0 1 {name=l154 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 2100 2000 0 0 {name=C1_17 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 1 {name=l155 lab=VG}
C {lab_pin.sym} 2100 2030 0 1 {name=l156 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=C1_18 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l157 lab=VG}
C {lab_pin.sym} 0 2230 0 1 {name=l158 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 420 2200 0 0 {name=C1_19 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l159 lab=VG}
C {lab_pin.sym} 420 2230 0 1 {name=l160 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 840 2200 0 0 {name=C1_20 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2170 0 1 {name=l161 lab=VG}
C {lab_pin.sym} 840 2230 0 1 {name=l162 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1260 2200 0 0 {name=C1_21 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2170 0 1 {name=l163 lab=VG}
C {lab_pin.sym} 1260 2230 0 1 {name=l164 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1680 2200 0 0 {name=C1_22 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2170 0 1 {name=l165 lab=VG}
C {lab_pin.sym} 1680 2230 0 1 {name=l166 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 2100 2200 0 0 {name=C1_23 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2170 0 1 {name=l167 lab=VG}
C {lab_pin.sym} 2100 2230 0 1 {name=l168 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C1_24 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l169 lab=VG}
C {lab_pin.sym} 0 2430 0 1 {name=l170 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 420 2400 0 0 {name=C1_25 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l171 lab=VG}
C {lab_pin.sym} 420 2430 0 1 {name=l172 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 840 2400 0 0 {name=C1_26 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2370 0 1 {name=l173 lab=VG}
C {lab_pin.sym} 840 2430 0 1 {name=l174 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1260 2400 0 0 {name=C1_27 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2370 0 1 {name=l175 lab=VG}
C {lab_pin.sym} 1260 2430 0 1 {name=l176 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1680 2400 0 0 {name=C1_28 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2370 0 1 {name=l177 lab=VG}
C {lab_pin.sym} 1680 2430 0 1 {name=l178 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 2100 2400 0 0 {name=C1_29 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 1 {name=l179 lab=VG}
C {lab_pin.sym} 2100 2430 0 1 {name=l180 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=C1_30 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=l181 lab=VG}
C {lab_pin.sym} 0 2630 0 1 {name=l182 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 420 2600 0 0 {name=C1_31 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l183 lab=VG}
C {lab_pin.sym} 420 2630 0 1 {name=l184 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 840 2600 0 0 {name=C1_32 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2570 0 1 {name=l185 lab=VG}
C {lab_pin.sym} 840 2630 0 1 {name=l186 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1260 2600 0 0 {name=C1_33 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 1 {name=l187 lab=VG}
C {lab_pin.sym} 1260 2630 0 1 {name=l188 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1680 2600 0 0 {name=C1_34 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2570 0 1 {name=l189 lab=VG}
C {lab_pin.sym} 1680 2630 0 1 {name=l190 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 2100 2600 0 0 {name=C1_35 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 1 {name=l191 lab=VG}
C {lab_pin.sym} 2100 2630 0 1 {name=l192 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=C1_36 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 1 {name=l193 lab=VG}
C {lab_pin.sym} 0 2830 0 1 {name=l194 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 420 2800 0 0 {name=C1_37 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2770 0 1 {name=l195 lab=VG}
C {lab_pin.sym} 420 2830 0 1 {name=l196 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 840 2800 0 0 {name=C1_38 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2770 0 1 {name=l197 lab=VG}
C {lab_pin.sym} 840 2830 0 1 {name=l198 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1260 2800 0 0 {name=C1_39 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2770 0 1 {name=l199 lab=VG}
C {lab_pin.sym} 1260 2830 0 1 {name=l200 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1680 2800 0 0 {name=C1_40 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2770 0 1 {name=l201 lab=VG}
C {lab_pin.sym} 1680 2830 0 1 {name=l202 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 2100 2800 0 0 {name=C1_41 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2770 0 1 {name=l203 lab=VG}
C {lab_pin.sym} 2100 2830 0 1 {name=l204 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=C1_42 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 1 {name=l205 lab=VG}
C {lab_pin.sym} 0 3030 0 1 {name=l206 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 420 3000 0 0 {name=C1_43 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2970 0 1 {name=l207 lab=VG}
C {lab_pin.sym} 420 3030 0 1 {name=l208 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 840 3000 0 0 {name=C1_44 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2970 0 1 {name=l209 lab=VG}
C {lab_pin.sym} 840 3030 0 1 {name=l210 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1260 3000 0 0 {name=C1_45 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2970 0 1 {name=l211 lab=VG}
C {lab_pin.sym} 1260 3030 0 1 {name=l212 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1680 3000 0 0 {name=C1_46 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 2970 0 1 {name=l213 lab=VG}
C {lab_pin.sym} 1680 3030 0 1 {name=l214 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 2100 3000 0 0 {name=C1_47 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 2970 0 1 {name=l215 lab=VG}
C {lab_pin.sym} 2100 3030 0 1 {name=l216 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 0 3200 0 0 {name=C1_48 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3170 0 1 {name=l217 lab=VG}
C {lab_pin.sym} 0 3230 0 1 {name=l218 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 420 3200 0 0 {name=C1_49 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 3170 0 1 {name=l219 lab=VG}
C {lab_pin.sym} 420 3230 0 1 {name=l220 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 840 3200 0 0 {name=C1_50 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 3170 0 1 {name=l221 lab=VG}
C {lab_pin.sym} 840 3230 0 1 {name=l222 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1260 3200 0 0 {name=C1_51 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 3170 0 1 {name=l223 lab=VG}
C {lab_pin.sym} 1260 3230 0 1 {name=l224 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1680 3200 0 0 {name=C1_52 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 3170 0 1 {name=l225 lab=VG}
C {lab_pin.sym} 1680 3230 0 1 {name=l226 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 2100 3200 0 0 {name=C1_53 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3170 0 1 {name=l227 lab=VG}
C {lab_pin.sym} 2100 3230 0 1 {name=l228 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=C1_54 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3370 0 1 {name=l229 lab=VG}
C {lab_pin.sym} 0 3430 0 1 {name=l230 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 420 3400 0 0 {name=C1_55 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 3370 0 1 {name=l231 lab=VG}
C {lab_pin.sym} 420 3430 0 1 {name=l232 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 840 3400 0 0 {name=C1_56 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 3370 0 1 {name=l233 lab=VG}
C {lab_pin.sym} 840 3430 0 1 {name=l234 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1260 3400 0 0 {name=C1_57 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 3370 0 1 {name=l235 lab=VG}
C {lab_pin.sym} 1260 3430 0 1 {name=l236 lab=VZ}
C {sg13g2_pr/cap_cmim.sym} 1680 3400 0 0 {name=CP_0 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 3370 0 1 {name=l237 lab=VG}
C {lab_pin.sym} 1680 3430 0 1 {name=l238 lab=OUT}
T {Cp = 4 Cf halves R1 and Rp noise} 1720 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 3400 0 0 {name=CP_1 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3370 0 1 {name=l239 lab=VG}
C {lab_pin.sym} 2100 3430 0 1 {name=l240 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=CP_2 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 1 {name=l241 lab=VG}
C {lab_pin.sym} 0 3630 0 1 {name=l242 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 420 3600 0 0 {name=CP_3 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 1 {name=l243 lab=VG}
C {lab_pin.sym} 420 3630 0 1 {name=l244 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 840 3600 0 0 {name=CP_4 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 3570 0 1 {name=l245 lab=VG}
C {lab_pin.sym} 840 3630 0 1 {name=l246 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1260 3600 0 0 {name=CP_5 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 3570 0 1 {name=l247 lab=VG}
C {lab_pin.sym} 1260 3630 0 1 {name=l248 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1680 3600 0 0 {name=CP_6 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 3570 0 1 {name=l249 lab=VG}
C {lab_pin.sym} 1680 3630 0 1 {name=l250 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 2100 3600 0 0 {name=CP_7 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3570 0 1 {name=l251 lab=VG}
C {lab_pin.sym} 2100 3630 0 1 {name=l252 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 3800 0 0 {name=CP_8 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3770 0 1 {name=l253 lab=VG}
C {lab_pin.sym} 0 3830 0 1 {name=l254 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 420 3800 0 0 {name=CP_9 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 3770 0 1 {name=l255 lab=VG}
C {lab_pin.sym} 420 3830 0 1 {name=l256 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 840 3800 0 0 {name=CP_10 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 3770 0 1 {name=l257 lab=VG}
C {lab_pin.sym} 840 3830 0 1 {name=l258 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1260 3800 0 0 {name=CP_11 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 3770 0 1 {name=l259 lab=VG}
C {lab_pin.sym} 1260 3830 0 1 {name=l260 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1680 3800 0 0 {name=CP_12 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 3770 0 1 {name=l261 lab=VG}
C {lab_pin.sym} 1680 3830 0 1 {name=l262 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 2100 3800 0 0 {name=CP_13 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3770 0 1 {name=l263 lab=VG}
C {lab_pin.sym} 2100 3830 0 1 {name=l264 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 4000 0 0 {name=CP_14 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3970 0 1 {name=l265 lab=VG}
C {lab_pin.sym} 0 4030 0 1 {name=l266 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 420 4000 0 0 {name=CP_15 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 3970 0 1 {name=l267 lab=VG}
C {lab_pin.sym} 420 4030 0 1 {name=l268 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 840 4000 0 0 {name=CP_16 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 3970 0 1 {name=l269 lab=VG}
C {lab_pin.sym} 840 4030 0 1 {name=l270 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1260 4000 0 0 {name=CP_17 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 3970 0 1 {name=l271 lab=VG}
C {lab_pin.sym} 1260 4030 0 1 {name=l272 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1680 4000 0 0 {name=CP_18 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 3970 0 1 {name=l273 lab=VG}
C {lab_pin.sym} 1680 4030 0 1 {name=l274 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 2100 4000 0 0 {name=CP_19 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 3970 0 1 {name=l275 lab=VG}
C {lab_pin.sym} 2100 4030 0 1 {name=l276 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 4200 0 0 {name=CP_20 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4170 0 1 {name=l277 lab=VG}
C {lab_pin.sym} 0 4230 0 1 {name=l278 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 420 4200 0 0 {name=CP_21 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 4170 0 1 {name=l279 lab=VG}
C {lab_pin.sym} 420 4230 0 1 {name=l280 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 840 4200 0 0 {name=CP_22 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 4170 0 1 {name=l281 lab=VG}
C {lab_pin.sym} 840 4230 0 1 {name=l282 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1260 4200 0 0 {name=CP_23 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 4170 0 1 {name=l283 lab=VG}
C {lab_pin.sym} 1260 4230 0 1 {name=l284 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1680 4200 0 0 {name=CP_24 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 4170 0 1 {name=l285 lab=VG}
C {lab_pin.sym} 1680 4230 0 1 {name=l286 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 2100 4200 0 0 {name=CP_25 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 4170 0 1 {name=l287 lab=VG}
C {lab_pin.sym} 2100 4230 0 1 {name=l288 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 4400 0 0 {name=CP_26 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4370 0 1 {name=l289 lab=VG}
C {lab_pin.sym} 0 4430 0 1 {name=l290 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 420 4400 0 0 {name=CP_27 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 4370 0 1 {name=l291 lab=VG}
C {lab_pin.sym} 420 4430 0 1 {name=l292 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 840 4400 0 0 {name=CP_28 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 4370 0 1 {name=l293 lab=VG}
C {lab_pin.sym} 840 4430 0 1 {name=l294 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1260 4400 0 0 {name=CP_29 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 4370 0 1 {name=l295 lab=VG}
C {lab_pin.sym} 1260 4430 0 1 {name=l296 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1680 4400 0 0 {name=CP_30 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 4370 0 1 {name=l297 lab=VG}
C {lab_pin.sym} 1680 4430 0 1 {name=l298 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 2100 4400 0 0 {name=CP_31 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 4370 0 1 {name=l299 lab=VG}
C {lab_pin.sym} 2100 4430 0 1 {name=l300 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 4600 0 0 {name=CP_32 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4570 0 1 {name=l301 lab=VG}
C {lab_pin.sym} 0 4630 0 1 {name=l302 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 420 4600 0 0 {name=CP_33 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 4570 0 1 {name=l303 lab=VG}
C {lab_pin.sym} 420 4630 0 1 {name=l304 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 840 4600 0 0 {name=CP_34 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 4570 0 1 {name=l305 lab=VG}
C {lab_pin.sym} 840 4630 0 1 {name=l306 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1260 4600 0 0 {name=CP_35 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 4570 0 1 {name=l307 lab=VG}
C {lab_pin.sym} 1260 4630 0 1 {name=l308 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1680 4600 0 0 {name=CP_36 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 4570 0 1 {name=l309 lab=VG}
C {lab_pin.sym} 1680 4630 0 1 {name=l310 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 2100 4600 0 0 {name=CP_37 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 4570 0 1 {name=l311 lab=VG}
C {lab_pin.sym} 2100 4630 0 1 {name=l312 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 4800 0 0 {name=CP_38 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4770 0 1 {name=l313 lab=VG}
C {lab_pin.sym} 0 4830 0 1 {name=l314 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 420 4800 0 0 {name=CP_39 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 4770 0 1 {name=l315 lab=VG}
C {lab_pin.sym} 420 4830 0 1 {name=l316 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 840 4800 0 0 {name=CP_40 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 4770 0 1 {name=l317 lab=VG}
C {lab_pin.sym} 840 4830 0 1 {name=l318 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1260 4800 0 0 {name=CP_41 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 4770 0 1 {name=l319 lab=VG}
C {lab_pin.sym} 1260 4830 0 1 {name=l320 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1680 4800 0 0 {name=CP_42 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 4770 0 1 {name=l321 lab=VG}
C {lab_pin.sym} 1680 4830 0 1 {name=l322 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 2100 4800 0 0 {name=CP_43 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 4770 0 1 {name=l323 lab=VG}
C {lab_pin.sym} 2100 4830 0 1 {name=l324 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 5000 0 0 {name=CP_44 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4970 0 1 {name=l325 lab=VG}
C {lab_pin.sym} 0 5030 0 1 {name=l326 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 420 5000 0 0 {name=CP_45 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 4970 0 1 {name=l327 lab=VG}
C {lab_pin.sym} 420 5030 0 1 {name=l328 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 840 5000 0 0 {name=CP_46 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 4970 0 1 {name=l329 lab=VG}
C {lab_pin.sym} 840 5030 0 1 {name=l330 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1260 5000 0 0 {name=CP_47 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 4970 0 1 {name=l331 lab=VG}
C {lab_pin.sym} 1260 5030 0 1 {name=l332 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1680 5000 0 0 {name=CP_48 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 4970 0 1 {name=l333 lab=VG}
C {lab_pin.sym} 1680 5030 0 1 {name=l334 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 2100 5000 0 0 {name=CP_49 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 4970 0 1 {name=l335 lab=VG}
C {lab_pin.sym} 2100 5030 0 1 {name=l336 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 0 5200 0 0 {name=CP_50 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 0 5170 0 1 {name=l337 lab=VG}
C {lab_pin.sym} 0 5230 0 1 {name=l338 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 420 5200 0 0 {name=CP_51 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 420 5170 0 1 {name=l339 lab=VG}
C {lab_pin.sym} 420 5230 0 1 {name=l340 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 840 5200 0 0 {name=CP_52 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 840 5170 0 1 {name=l341 lab=VG}
C {lab_pin.sym} 840 5230 0 1 {name=l342 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1260 5200 0 0 {name=CP_53 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 5170 0 1 {name=l343 lab=VG}
C {lab_pin.sym} 1260 5230 0 1 {name=l344 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 1680 5200 0 0 {name=CP_54 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 5170 0 1 {name=l345 lab=VG}
C {lab_pin.sym} 1680 5230 0 1 {name=l346 lab=OUT}
C {sg13g2_pr/cap_cmim.sym} 2100 5200 0 0 {name=CP_55 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 5170 0 1 {name=l347 lab=VG}
C {lab_pin.sym} 2100 5230 0 1 {name=l348 lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 0 5400 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 5370 0 1 {name=l349 lab=IN}
C {lab_pin.sym} 0 5430 0 1 {name=l350 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 420 5400 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 420 5370 0 1 {name=l351 lab=MID}
C {lab_pin.sym} 420 5430 0 1 {name=l352 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 840 5400 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 5370 0 1 {name=l353 lab=VZ}
C {lab_pin.sym} 840 5430 0 1 {name=l354 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1260 5400 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 5370 0 1 {name=l355 lab=VG}
C {lab_pin.sym} 1260 5430 0 1 {name=l356 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1680 5400 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 5370 0 1 {name=l357 lab=OUT}
C {lab_pin.sym} 1680 5430 0 1 {name=l358 lab=VSSA}
