v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOCAL GATES} -500 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPPH w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the first leg off fast, ahead of any wordline} -360 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l3 lab=PRE}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l4 lab=pg1}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MNPH w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns the first leg on at the start of PRE; wide, so a PRE high 0.24 V below the core overrides MPPH, which is then barely off} -360 -250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l5 lab=pg1}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l6 lab=PRE}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -60 0 0 {name=MPFS w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {speed pin inverter, NMOS-heavy so a FAST high below the core still pulls slow to ground} -360 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -90 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -380 -60 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -420 -60 0 0 {name=l11 lab=FAST}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l12 lab=slow}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 40 0 0 {name=MNFS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 10 0 0 {name=l13 lab=slow}
C {devices/lab_pin.sym} -420 40 0 0 {name=l14 lab=FAST}
C {devices/lab_pin.sym} -380 40 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -380 70 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 180 0 0 {name=MPS1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND of PRE and slow, small, because the low mode leaves ample time and PRE gate width is pin charge} -460 130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -480 150 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -480 180 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -520 180 0 0 {name=l19 lab=PRE}
C {devices/lab_pin.sym} -480 210 0 0 {name=l20 lab=pg2}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 180 0 0 {name=MPS2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 150 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -280 180 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} -320 180 0 0 {name=l23 lab=slow}
C {devices/lab_pin.sym} -280 210 0 0 {name=l24 lab=pg2}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MNS1 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 0 {name=l25 lab=pg2}
C {devices/lab_pin.sym} -420 300 0 0 {name=l26 lab=PRE}
C {devices/lab_pin.sym} -380 300 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -380 330 0 0 {name=l28 lab=ns}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=MNS2 w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 370 0 0 {name=l29 lab=ns}
C {devices/lab_pin.sym} -420 400 0 0 {name=l30 lab=slow}
C {devices/lab_pin.sym} -380 400 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -380 430 0 0 {name=l32 lab=VSS}
T {FIRST LEG} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPBL1 w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores bitline and data line, 70 fF, to 90% within 0.7 of the decoder path at fs_hot} 140 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l35 lab=pg1}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l36 lab=BL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPBLB1 w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPBL1} 340 -250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l39 lab=pg1}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l40 lab=BLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MPEQ w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equaliser, shares charge from the high side first} 240 -210 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l41 lab=BL}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l43 lab=pg1}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l44 lab=BLB}
T {SECOND LEG} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 80 0 0 {name=MPBL2 w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {doubles the restore current at 0.855 V, where PMOS drive falls fastest} 140 30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 50 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 120 80 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 80 80 0 0 {name=l47 lab=pg2}
C {devices/lab_pin.sym} 120 110 0 0 {name=l48 lab=BL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 0 {name=MPBLB2 w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPBL2} 340 130 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 50 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 320 80 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 280 80 0 0 {name=l51 lab=pg2}
C {devices/lab_pin.sym} 320 110 0 0 {name=l52 lab=BLB}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -700 -270 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -700 -240 0 0 {name=p3 lab=PRE}
C {devices/ipin.sym} -700 -210 0 0 {name=p4 lab=FAST}
C {devices/iopin.sym} -700 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -700 -150 0 0 {name=p6 lab=VSS}
