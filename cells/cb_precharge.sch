v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WLE INVERTER} -500 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPWI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {returns wleb high after the wordline phase, with a tick to spare} -360 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l3 lab=WLE}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l4 lab=wleb}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MNWI w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS-heavy, so a WLE high 0.24 V below the core pulls wleb down while MPWI is barely off} -360 -250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l5 lab=wleb}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l7 lab=WLE}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l8 lab=VSS}
T {FIRST-LEG GATE, PG1 = NAND(PRE, WLEB)} -500 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -20 0 0 {name=MPPW w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the first leg off on WLE rising, ahead of the wordline when PRE is late; no wider, as wleb swings on every access} -360 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -50 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -380 -20 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -420 -20 0 0 {name=l11 lab=wleb}
C {devices/lab_pin.sym} -380 10 0 0 {name=l12 lab=pg1}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -20 0 0 {name=MPPH w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds pg1, and pg2 in low mode, high through the latch phase; minimum and long, as it only holds and its gate loads the PRE pin} -160 -70 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -220 -20 0 0 {name=l15 lab=PRE}
C {devices/lab_pin.sym} -180 10 0 0 {name=l16 lab=pg1}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 80 0 0 {name=MNPH w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {restores on PRE rising; PRE next to the output, as wleb has settled a tick earlier} -360 30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 50 0 0 {name=l17 lab=pg1}
C {devices/lab_pin.sym} -380 80 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -420 80 0 0 {name=l19 lab=PRE}
C {devices/lab_pin.sym} -380 110 0 0 {name=l20 lab=np}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 180 0 0 {name=MNPW w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 150 0 0 {name=l21 lab=np}
C {devices/lab_pin.sym} -380 180 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -420 180 0 0 {name=l23 lab=wleb}
C {devices/lab_pin.sym} -380 210 0 0 {name=l24 lab=VSS}
T {SPEED PIN} -500 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 360 0 0 {name=MPFS w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, so a FAST high 0.24 V below the core leaks little; FAST moves only in idle} -360 310 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 330 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -380 360 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} -420 360 0 0 {name=l27 lab=FAST}
C {devices/lab_pin.sym} -380 390 0 0 {name=l28 lab=slow}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 460 0 0 {name=MNFS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 430 0 0 {name=l29 lab=slow}
C {devices/lab_pin.sym} -380 460 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -420 460 0 0 {name=l31 lab=FAST}
C {devices/lab_pin.sym} -380 490 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 360 0 0 {name=MPFC w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {core-level copy of FAST; long, as it is static} -160 310 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -180 330 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -180 360 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} -220 360 0 0 {name=l35 lab=slow}
C {devices/lab_pin.sym} -180 390 0 0 {name=l36 lab=fastc}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 460 0 0 {name=MNFC w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 430 0 0 {name=l37 lab=fastc}
C {devices/lab_pin.sym} -180 460 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} -220 460 0 0 {name=l39 lab=slow}
C {devices/lab_pin.sym} -180 490 0 0 {name=l40 lab=VSS}
T {SECOND-LEG WLEB, LOW MODE ONLY} -500 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 640 0 0 {name=MNTW w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes wleb in low mode only, so the second-leg gate adds no switched load in fast mode} -360 590 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 610 0 0 {name=l41 lab=wleb2}
C {devices/lab_pin.sym} -380 640 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} -420 640 0 0 {name=l43 lab=slow}
C {devices/lab_pin.sym} -380 670 0 0 {name=l44 lab=wleb}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 640 0 0 {name=MPTW w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 610 0 0 {name=l45 lab=wleb}
C {devices/lab_pin.sym} -180 640 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} -220 640 0 0 {name=l47 lab=fastc}
C {devices/lab_pin.sym} -180 670 0 0 {name=l48 lab=wleb2}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 760 0 0 {name=MNKW w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds wleb2 low in fast mode, which keeps pg2 high} -360 710 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 730 0 0 {name=l49 lab=wleb2}
C {devices/lab_pin.sym} -380 760 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -420 760 0 0 {name=l51 lab=fastc}
C {devices/lab_pin.sym} -380 790 0 0 {name=l52 lab=VSS}
T {SECOND-LEG GATE} -500 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 940 0 0 {name=MPS3 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the second leg off on WLE rising in low mode, and holds it off in fast mode} -360 890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 910 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} -380 940 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} -420 940 0 0 {name=l55 lab=wleb2}
C {devices/lab_pin.sym} -380 970 0 0 {name=l56 lab=pg2}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 940 0 0 {name=MPSL w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {with MNSL, lets pg2 follow pg1 fully in low mode, so the latch phase holds both legs off} -160 890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -180 910 0 0 {name=l57 lab=pg1}
C {devices/lab_pin.sym} -180 940 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} -220 940 0 0 {name=l59 lab=fastc}
C {devices/lab_pin.sym} -180 970 0 0 {name=l60 lab=pg2}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1060 0 0 {name=MNSL w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pg2 follows pg1 in low mode, so both legs restore on the same edge} -360 1010 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 1030 0 0 {name=l61 lab=pg2}
C {devices/lab_pin.sym} -380 1060 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} -420 1060 0 0 {name=l63 lab=slow}
C {devices/lab_pin.sym} -380 1090 0 0 {name=l64 lab=pg1}
T {FIRST LEG} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MPBL1 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores bitline and data line to 90% within the decoder path; no wider, as pg1 swings on every access} 140 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l67 lab=pg1}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l68 lab=BL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPBLB1 w=2.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPBL1} 340 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l71 lab=pg1}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l72 lab=BLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MPEQ w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equaliser, shares charge from the high side first} 240 -210 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l73 lab=BL}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l75 lab=pg1}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l76 lab=BLB}
T {SECOND LEG} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 80 0 0 {name=MPBL2 w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {adds restore current in low mode} 140 30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 50 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 120 80 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 80 80 0 0 {name=l79 lab=pg2}
C {devices/lab_pin.sym} 120 110 0 0 {name=l80 lab=BL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 80 0 0 {name=MPBLB2 w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPBL2} 340 30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 50 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 320 80 0 0 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 280 80 0 0 {name=l83 lab=pg2}
C {devices/lab_pin.sym} 320 110 0 0 {name=l84 lab=BLB}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -700 -270 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -700 -240 0 0 {name=p3 lab=PRE}
C {devices/ipin.sym} -700 -210 0 0 {name=p4 lab=WLE}
C {devices/ipin.sym} -700 -180 0 0 {name=p5 lab=FAST}
C {devices/iopin.sym} -700 -150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -700 -120 0 0 {name=p7 lab=VSS}
