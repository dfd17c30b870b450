v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE, EN = WLE AND WE} -700 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -300 0 0 {name=MPEA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gating by WE keeps the wide stack gates still on reads} -660 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -680 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -680 -300 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -720 -300 0 0 {name=l3 lab=WLE}
C {devices/lab_pin.sym} -680 -270 0 0 {name=l4 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 -300 0 0 {name=MPEB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -530 -330 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -530 -300 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -570 -300 0 0 {name=l7 lab=WE}
C {devices/lab_pin.sym} -530 -270 0 0 {name=l8 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -180 0 0 {name=MNEA w=3.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NMOS-heavy: a WLE high 0.24 V below the core must still pull enb down fast, while MPEA is barely off} -580 -230 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -600 -210 0 0 {name=l9 lab=enb}
C {devices/lab_pin.sym} -640 -180 0 0 {name=l10 lab=WLE}
C {devices/lab_pin.sym} -600 -180 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -600 -150 0 0 {name=l12 lab=ne}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -80 0 0 {name=MNEB w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 -110 0 0 {name=l13 lab=ne}
C {devices/lab_pin.sym} -640 -80 0 0 {name=l14 lab=WE}
C {devices/lab_pin.sym} -600 -80 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -600 -50 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPEN w=6.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the first leg only, two 5 um gates and the second-leg NAND} -360 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l19 lab=enb}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l20 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MNEN w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l21 lab=en}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l24 lab=VSS}
T {DATA AND SPEED INVERTERS} -700 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 100 0 0 {name=MPDB w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {settles within PRE, ahead of EN} -660 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -680 70 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -680 100 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} -720 100 0 0 {name=l27 lab=D}
C {devices/lab_pin.sym} -680 130 0 0 {name=l28 lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 200 0 0 {name=MNDB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -680 170 0 0 {name=l29 lab=db}
C {devices/lab_pin.sym} -720 200 0 0 {name=l30 lab=D}
C {devices/lab_pin.sym} -680 200 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -680 230 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 100 0 0 {name=MPFS w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NMOS-heavy, so a FAST high below the core still pulls slow to ground; long, so it leaks little then} -460 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -480 70 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -480 100 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} -520 100 0 0 {name=l35 lab=FAST}
C {devices/lab_pin.sym} -480 130 0 0 {name=l36 lab=slow}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 200 0 0 {name=MNFS w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 170 0 0 {name=l37 lab=slow}
C {devices/lab_pin.sym} -520 200 0 0 {name=l38 lab=FAST}
C {devices/lab_pin.sym} -480 200 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -480 230 0 0 {name=l40 lab=VSS}
T {DLB STACKS, D HIGH WRITES A 1} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MNEN1 w=5.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EN next to the data line keeps the inner nodes off DLB on reads} 140 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l41 lab=DLB}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l44 lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=MND1 w=5.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EN and DATA widths set the fast-mode write ratio, one leg; WE stays at 4 um, as it loads the WE pin} 140 -230 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l45 lab=n1}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l46 lab=D}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l48 lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MNW1 w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l49 lab=n2}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l50 lab=WE}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MNEN3 w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second leg on its own enable en2, so its gates do not load EN in fast mode} 340 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l53 lab=DLB}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l54 lab=en2}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l56 lab=n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MND3 w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l57 lab=n5}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l58 lab=D}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l60 lab=n6}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MNS3 w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l61 lab=n6}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l62 lab=slow}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l64 lab=VSS}
T {DL STACKS, D LOW WRITES A 0} 0 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNEN2 w=5.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of the DLB stacks, so DL and DLB carry the same load} 140 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 70 0 0 {name=l65 lab=DL}
C {devices/lab_pin.sym} 80 100 0 0 {name=l66 lab=en}
C {devices/lab_pin.sym} 120 100 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 120 130 0 0 {name=l68 lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MND2 w=5.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l69 lab=n3}
C {devices/lab_pin.sym} 80 200 0 0 {name=l70 lab=db}
C {devices/lab_pin.sym} 120 200 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 120 230 0 0 {name=l72 lab=n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MNW2 w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l73 lab=n4}
C {devices/lab_pin.sym} 80 300 0 0 {name=l74 lab=WE}
C {devices/lab_pin.sym} 120 300 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 120 330 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNEN4 w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l77 lab=DL}
C {devices/lab_pin.sym} 280 100 0 0 {name=l78 lab=en2}
C {devices/lab_pin.sym} 320 100 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 320 130 0 0 {name=l80 lab=n7}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MND4 w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l81 lab=n7}
C {devices/lab_pin.sym} 280 200 0 0 {name=l82 lab=db}
C {devices/lab_pin.sym} 320 200 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 320 230 0 0 {name=l84 lab=n8}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNS4 w=4.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l85 lab=n8}
C {devices/lab_pin.sym} 280 300 0 0 {name=l86 lab=slow}
C {devices/lab_pin.sym} 320 300 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 320 330 0 0 {name=l88 lab=VSS}
T {SECOND-LEG ENABLE, EN2 = EN AND SLOW} -700 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 380 0 0 {name=MPA2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low mode only, where the write ratio stays below 0.6, so it is small} -660 330 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -680 350 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} -680 380 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} -720 380 0 0 {name=l91 lab=en}
C {devices/lab_pin.sym} -680 410 0 0 {name=l92 lab=en2b}
C {sg13g2_pr/sg13_lv_pmos.sym} -550 380 0 0 {name=MPB2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -530 350 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} -530 380 0 0 {name=l94 lab=VDD}
C {devices/lab_pin.sym} -570 380 0 0 {name=l95 lab=slow}
C {devices/lab_pin.sym} -530 410 0 0 {name=l96 lab=en2b}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 500 0 0 {name=MNA2 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 470 0 0 {name=l97 lab=en2b}
C {devices/lab_pin.sym} -640 500 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} -600 500 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} -600 530 0 0 {name=l100 lab=n9}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 600 0 0 {name=MNB2 w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -600 570 0 0 {name=l101 lab=n9}
C {devices/lab_pin.sym} -640 600 0 0 {name=l102 lab=slow}
C {devices/lab_pin.sym} -600 600 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} -600 630 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 380 0 0 {name=MPE2 w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the second leg's two EN gates; 2 um, as the low-mode write ratio stays near 0.6 and this device leaks in idle} -360 330 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 350 0 0 {name=l105 lab=VDD}
C {devices/lab_pin.sym} -380 380 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} -420 380 0 0 {name=l107 lab=en2b}
C {devices/lab_pin.sym} -380 410 0 0 {name=l108 lab=en2}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 480 0 0 {name=MNE2 w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 450 0 0 {name=l109 lab=en2}
C {devices/lab_pin.sym} -420 480 0 0 {name=l110 lab=en2b}
C {devices/lab_pin.sym} -380 480 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} -380 510 0 0 {name=l112 lab=VSS}
C {devices/iopin.sym} -900 -300 0 0 {name=p1 lab=DL}
C {devices/iopin.sym} -900 -270 0 0 {name=p2 lab=DLB}
C {devices/ipin.sym} -900 -240 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -900 -210 0 0 {name=p4 lab=WE}
C {devices/ipin.sym} -900 -180 0 0 {name=p5 lab=WLE}
C {devices/ipin.sym} -900 -150 0 0 {name=p6 lab=FAST}
C {devices/iopin.sym} -900 -120 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -900 -90 0 0 {name=p8 lab=VSS}
