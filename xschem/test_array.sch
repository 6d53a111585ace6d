v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=TESTH}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=TESTL}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=PLATE0}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=PLATE1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=PLATE2}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PLATE0}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=TESTH}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=TESTH}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=bottom0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=PLATE0}
C {lab_pin.sym} 20 130 0 1 {name=l6 lab=bottom0}
C {lab_pin.sym} 20 160 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 20 190 0 1 {name=l8 lab=TESTL}
C {sg13g2_pr/cap_cmim.sym} 160 300 0 0 {name=C1 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 160 270 0 1 {name=l9 lab=IN}
C {lab_pin.sym} 160 330 0 1 {name=l10 lab=bottom0}
C {sg13g2_pr/cap_cpara.sym} 0 420 0 0 {name=CW0 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l11 lab=bottom0}
C {lab_pin.sym} 0 450 0 1 {name=l12 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -120 420 0 0 {name=CG0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -120 390 0 1 {name=l13 lab=PLATE0}
C {lab_pin.sym} -120 450 0 1 {name=l14 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=PLATE1}
C {lab_pin.sym} 620 -30 0 1 {name=l16 lab=TESTH}
C {lab_pin.sym} 620 0 0 1 {name=l17 lab=TESTH}
C {lab_pin.sym} 620 30 0 1 {name=l18 lab=bottom1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MN1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 160 0 0 {name=l19 lab=PLATE1}
C {lab_pin.sym} 620 130 0 1 {name=l20 lab=bottom1}
C {lab_pin.sym} 620 160 0 1 {name=l21 lab=VSSA}
C {lab_pin.sym} 620 190 0 1 {name=l22 lab=TESTL}
C {sg13g2_pr/cap_cmim.sym} 760 300 0 0 {name=C2 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 760 270 0 1 {name=l23 lab=IN}
C {lab_pin.sym} 760 330 0 1 {name=l24 lab=bottom1}
C {sg13g2_pr/cap_cmim.sym} 850 300 0 0 {name=C3 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 850 270 0 1 {name=l25 lab=IN}
C {lab_pin.sym} 850 330 0 1 {name=l26 lab=bottom1}
C {sg13g2_pr/cap_cpara.sym} 600 420 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 390 0 1 {name=l27 lab=bottom1}
C {lab_pin.sym} 600 450 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 480 420 0 0 {name=CG1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 390 0 1 {name=l29 lab=PLATE1}
C {lab_pin.sym} 480 450 0 1 {name=l30 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.13u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l31 lab=PLATE2}
C {lab_pin.sym} 1220 -30 0 1 {name=l32 lab=TESTH}
C {lab_pin.sym} 1220 0 0 1 {name=l33 lab=TESTH}
C {lab_pin.sym} 1220 30 0 1 {name=l34 lab=bottom2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MN2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 160 0 0 {name=l35 lab=PLATE2}
C {lab_pin.sym} 1220 130 0 1 {name=l36 lab=bottom2}
C {lab_pin.sym} 1220 160 0 1 {name=l37 lab=VSSA}
C {lab_pin.sym} 1220 190 0 1 {name=l38 lab=TESTL}
C {sg13g2_pr/cap_cmim.sym} 1360 300 0 0 {name=C4 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 270 0 1 {name=l39 lab=IN}
C {lab_pin.sym} 1360 330 0 1 {name=l40 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 1450 300 0 0 {name=C5 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 270 0 1 {name=l41 lab=IN}
C {lab_pin.sym} 1450 330 0 1 {name=l42 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 1540 300 0 0 {name=C6 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1540 270 0 1 {name=l43 lab=IN}
C {lab_pin.sym} 1540 330 0 1 {name=l44 lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 1630 300 0 0 {name=C7 model=cap_cmim w=3.035u l=3.035u m=1 spiceprefix=X}
C {lab_pin.sym} 1630 270 0 1 {name=l45 lab=IN}
C {lab_pin.sym} 1630 330 0 1 {name=l46 lab=bottom2}
C {sg13g2_pr/cap_cpara.sym} 1200 420 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 390 0 1 {name=l47 lab=bottom2}
C {lab_pin.sym} 1200 450 0 1 {name=l48 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1080 420 0 0 {name=CG2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 390 0 1 {name=l49 lab=PLATE2}
C {lab_pin.sym} 1080 450 0 1 {name=l50 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -400 -100 0 0 {name=CWIN model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -400 -130 0 1 {name=l51 lab=IN}
C {lab_pin.sym} -400 -70 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -280 -100 0 0 {name=CWTESTH model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -280 -130 0 1 {name=l53 lab=TESTH}
C {lab_pin.sym} -280 -70 0 1 {name=l54 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} -160 -100 0 0 {name=CWTESTL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -160 -130 0 1 {name=l55 lab=TESTL}
C {lab_pin.sym} -160 -70 0 1 {name=l56 lab=VSSA}
T {1 x 1 um, 0.1 % in 4 ns at slow} 90 -10 0 0 0.2 0.2 {}
T {1 x 0.5 um, 0.1 % in 4 ns at slow} 90 150 0 0 0.2 0.2 {}
T {1 unit of 14.30 fF (3.035 um)} 160 360 0 0 0.2 0.2 {}
T {route estimates} -160 470 0 0 0.2 0.2 {}
T {2 x 1 um, 0.1 % in 4 ns at slow} 690 -10 0 0 0.2 0.2 {}
T {2 x 0.5 um, 0.1 % in 4 ns at slow} 690 150 0 0 0.2 0.2 {}
T {2 units of 14.30 fF (3.035 um)} 760 360 0 0 0.2 0.2 {}
T {route estimates} 440 470 0 0 0.2 0.2 {}
T {4 x 1 um, 0.1 % in 4 ns at slow} 1290 -10 0 0 0.2 0.2 {}
T {4 x 0.5 um, 0.1 % in 4 ns at slow} 1290 150 0 0 0.2 0.2 {}
T {4 units of 14.30 fF (3.035 um)} 1360 360 0 0 0.2 0.2 {}
T {route estimates} 1040 470 0 0 0.2 0.2 {}
T {top plate and level routes} -420 0 0 0 0.2 0.2 {}
