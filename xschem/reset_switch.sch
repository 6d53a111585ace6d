v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=RST}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VL}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=IN}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=MID}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VZ}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VG}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=SH1}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=SH2}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=VREF1T}
C {ipin.sym} -400 -160 0 0 {name=p13 lab=VREF2T}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=VREF1}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=VREF2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {5 uA diode, bias block sinks it} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MB1 l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=NBL}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VDDA}
T {0.5 uA into the VL-referred diode} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MB2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=NBL}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=NBL}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VL}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSSA}
T {diode on VL, sets the starve current} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=NBN}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDDA}
T {5 uA} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MB4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=NBN}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=NBN}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSSA}
T {diode on VSSA} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MB5 l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=VL}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=NBN}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSSA}
T {takes the 0.5 uA back out of VL} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CVL model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l25 lab=VL}
C {lab_pin.sym} 0 230 0 1 {name=l26 lab=VSSA}
T {1 pF VL reservoir, absorbs the gate charge} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MD0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l27 lab=RSTN}
C {lab_pin.sym} 400 200 0 0 {name=l28 lab=RST}
C {lab_pin.sym} 440 230 0 1 {name=l29 lab=VSSA}
C {lab_pin.sym} 440 200 0 1 {name=l30 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MD0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l31 lab=RSTN}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=RST}
C {lab_pin.sym} 860 170 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 860 200 0 1 {name=l34 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 1 {name=l35 lab=RSTF}
C {lab_pin.sym} 1240 200 0 0 {name=l36 lab=RSTN}
C {lab_pin.sym} 1280 230 0 1 {name=l37 lab=VSSA}
C {lab_pin.sym} 1280 200 0 1 {name=l38 lab=VSSA}
T {fast full swing for holds and shunts} 1300 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l39 lab=RSTF}
C {lab_pin.sym} 1660 200 0 0 {name=l40 lab=RSTN}
C {lab_pin.sym} 1700 170 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1700 200 0 1 {name=l42 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MG0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l43 lab=RSTG}
C {lab_pin.sym} 2080 200 0 0 {name=l44 lab=RSTN}
C {lab_pin.sym} 2120 170 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 2120 200 0 1 {name=l46 lab=VDDA}
T {fast rise, switches close} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MG0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l47 lab=RSTG}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=RSTN}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=NSG}
C {lab_pin.sym} 20 400 0 1 {name=l50 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MG1N l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l51 lab=NSG}
C {lab_pin.sym} 400 400 0 0 {name=l52 lab=NBL}
C {lab_pin.sym} 440 430 0 1 {name=l53 lab=VL}
C {lab_pin.sym} 440 400 0 1 {name=l54 lab=VSSA}
T {0.15 uA, falling edge about 200 ns} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MG2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l55 lab=RSTGB}
C {lab_pin.sym} 820 400 0 0 {name=l56 lab=RSTF}
C {lab_pin.sym} 860 430 0 1 {name=l57 lab=VL}
C {lab_pin.sym} 860 400 0 1 {name=l58 lab=VSSA}
T {dummy gates low during reset} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=MG2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l59 lab=RSTGB}
C {lab_pin.sym} 1240 400 0 0 {name=l60 lab=RSTF}
C {lab_pin.sym} 1280 370 0 1 {name=l61 lab=NSGB}
C {lab_pin.sym} 1280 400 0 1 {name=l62 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=MG3P l=1.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 1 {name=l63 lab=NSGB}
C {lab_pin.sym} 1660 400 0 0 {name=l64 lab=IBIAS}
C {lab_pin.sym} 1700 370 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 1700 400 0 1 {name=l66 lab=VDDA}
T {0.15 uA, dummy edge follows RSTG} 1720 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MG4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l67 lab=CLAMP}
C {lab_pin.sym} 2080 400 0 0 {name=l68 lab=RSTG}
C {lab_pin.sym} 2120 430 0 1 {name=l69 lab=VSSA}
C {lab_pin.sym} 2120 400 0 1 {name=l70 lab=VSSA}
T {clamp on once S1 is off} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 400 0 0 {name=MG5N l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 370 0 1 {name=l135 lab=RSTGB}
C {lab_pin.sym} 2500 400 0 0 {name=l136 lab=RSTGB}
C {lab_pin.sym} 2540 430 0 1 {name=l137 lab=VREF1T}
C {lab_pin.sym} 2540 400 0 1 {name=l138 lab=VSSA}
T {replica of the dummies: holds their gates one Vgs above VREF1, not at VDDA, to cut their gate current} 2560 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MG4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=CLAMP}
C {lab_pin.sym} -20 600 0 0 {name=l72 lab=RSTG}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l74 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=MS1A l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l75 lab=IN}
C {lab_pin.sym} 400 600 0 0 {name=l76 lab=RSTG}
C {lab_pin.sym} 440 630 0 1 {name=l77 lab=X1}
C {lab_pin.sym} 440 600 0 1 {name=l78 lab=VSSA}
T {S1 in two halves, Ron 1.4 k at slow} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MS1B l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l79 lab=X1}
C {lab_pin.sym} 820 600 0 0 {name=l80 lab=RSTG}
C {lab_pin.sym} 860 630 0 1 {name=l81 lab=VZ}
C {lab_pin.sym} 860 600 0 1 {name=l82 lab=VSSA}
T {takes the VZ-IN voltage when off} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=MS1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l83 lab=X1}
C {lab_pin.sym} 1240 600 0 0 {name=l84 lab=CLAMP}
C {lab_pin.sym} 1280 630 0 1 {name=l85 lab=VREF1T}
C {lab_pin.sym} 1280 600 0 1 {name=l86 lab=VSSA}
T {holds X1 at VREF1: no leakage into IN} 1300 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=MS1D l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l87 lab=IN}
C {lab_pin.sym} 1660 600 0 0 {name=l88 lab=RSTGB}
C {lab_pin.sym} 1700 630 0 1 {name=l89 lab=IN}
C {lab_pin.sym} 1700 600 0 1 {name=l90 lab=VSSA}
T {half-size dummy} 1720 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MS2 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l91 lab=MID}
C {lab_pin.sym} 2080 600 0 0 {name=l92 lab=RSTG}
C {lab_pin.sym} 2120 630 0 1 {name=l93 lab=VZ}
C {lab_pin.sym} 2120 600 0 1 {name=l94 lab=VSSA}
T {S2, clears Cz in 1 us} 2140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MS2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l95 lab=MID}
C {lab_pin.sym} -20 800 0 0 {name=l96 lab=RSTGB}
C {lab_pin.sym} 20 830 0 1 {name=l97 lab=MID}
C {lab_pin.sym} 20 800 0 1 {name=l98 lab=VSSA}
T {half-size dummy} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l99 lab=VG}
C {lab_pin.sym} 400 800 0 0 {name=l100 lab=RSTF}
C {lab_pin.sym} 440 830 0 1 {name=l101 lab=SH1}
C {lab_pin.sym} 440 800 0 1 {name=l102 lab=VSSA}
T {R1/4 shunt, Ron << 78 k} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l103 lab=VG}
C {lab_pin.sym} 820 800 0 0 {name=l104 lab=RSTF}
C {lab_pin.sym} 860 830 0 1 {name=l105 lab=SH2}
C {lab_pin.sym} 860 800 0 1 {name=l106 lab=VSSA}
T {Rp/4 shunt} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l107 lab=VREF1}
C {lab_pin.sym} 1240 800 0 0 {name=l108 lab=RSTF}
C {lab_pin.sym} 1280 830 0 1 {name=l109 lab=VREF1T}
C {lab_pin.sym} 1280 800 0 1 {name=l110 lab=VSSA}
T {hold sample, 11 ns on 2 pF} 1300 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 1 {name=l111 lab=VREF2}
C {lab_pin.sym} 1660 800 0 0 {name=l112 lab=RSTF}
C {lab_pin.sym} 1700 830 0 1 {name=l113 lab=VREF2T}
C {lab_pin.sym} 1700 800 0 1 {name=l114 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2100 800 0 0 {name=CH11 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 770 0 1 {name=l139 lab=VREF1}
C {lab_pin.sym} 2100 830 0 1 {name=l140 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2160 800 0 0 {name=CH12 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2160 770 0 1 {name=l141 lab=VREF1}
C {lab_pin.sym} 2160 830 0 1 {name=l142 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2220 800 0 0 {name=CH13 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l143 lab=VREF1}
C {lab_pin.sym} 2220 830 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2280 800 0 0 {name=CH14 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2280 770 0 1 {name=l145 lab=VREF1}
C {lab_pin.sym} 2280 830 0 1 {name=l146 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2340 800 0 0 {name=CH15 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2340 770 0 1 {name=l147 lab=VREF1}
C {lab_pin.sym} 2340 830 0 1 {name=l148 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2400 800 0 0 {name=CH16 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 1 {name=l149 lab=VREF1}
C {lab_pin.sym} 2400 830 0 1 {name=l150 lab=VSSA}
T {6 pF hold in six units: gate shot noise of the pair, 1/C} 2140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CH21 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l151 lab=VREF2}
C {lab_pin.sym} 0 1030 0 1 {name=l152 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 60 1000 0 0 {name=CH22 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 60 970 0 1 {name=l153 lab=VREF2}
C {lab_pin.sym} 60 1030 0 1 {name=l154 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 120 1000 0 0 {name=CH23 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l155 lab=VREF2}
C {lab_pin.sym} 120 1030 0 1 {name=l156 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 180 1000 0 0 {name=CH24 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 180 970 0 1 {name=l157 lab=VREF2}
C {lab_pin.sym} 180 1030 0 1 {name=l158 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 240 1000 0 0 {name=CH25 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 240 970 0 1 {name=l159 lab=VREF2}
C {lab_pin.sym} 240 1030 0 1 {name=l160 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CH26 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l161 lab=VREF2}
C {lab_pin.sym} 300 1030 0 1 {name=l162 lab=VSSA}
T {6 pF hold in six units} 40 1040 0 0 0.2 0.2 {}
