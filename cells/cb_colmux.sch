v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SELECT INVERTER} -500 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPSEL w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives one NMOS and one PMOS gate of each pair, about 12 fF} -360 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l3 lab=A0}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l4 lab=a0b}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -200 0 0 {name=MNSEL w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l5 lab=a0b}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l6 lab=A0}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l8 lab=VSS}
T {COLUMN 0, SELECTED BY A0 LOW} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MNBL0 w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {passes the write low, sized with the stack for the fast-mode write ratio} 140 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l9 lab=BL0}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l10 lab=a0b}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l12 lab=DL}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=MPBL0 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {passes the restore to the data line} 140 -230 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -210 0 0 {name=l13 lab=BL0}
C {devices/lab_pin.sym} 80 -180 0 0 {name=l14 lab=A0}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 120 -150 0 0 {name=l16 lab=DL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MNBLB0 w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MNBL0, so BLB sees the same load} 340 -250 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l17 lab=BLB0}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l18 lab=a0b}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l20 lab=DLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=MPBLB0 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l21 lab=BLB0}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l22 lab=A0}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l24 lab=DLB}
T {COLUMN 1, SELECTED BY A0 HIGH} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MNBL1 w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of column 0} 140 -30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 120 -10 0 0 {name=l25 lab=BL1}
C {devices/lab_pin.sym} 80 20 0 0 {name=l26 lab=A0}
C {devices/lab_pin.sym} 120 20 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 120 50 0 0 {name=l28 lab=DL}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 140 0 0 {name=MPBL1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 110 0 0 {name=l29 lab=BL1}
C {devices/lab_pin.sym} 80 140 0 0 {name=l30 lab=a0b}
C {devices/lab_pin.sym} 120 140 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 120 170 0 0 {name=l32 lab=DL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=MNBLB1 w=3.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l33 lab=BLB1}
C {devices/lab_pin.sym} 280 20 0 0 {name=l34 lab=A0}
C {devices/lab_pin.sym} 320 20 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 320 50 0 0 {name=l36 lab=DLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 140 0 0 {name=MPBLB1 w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 110 0 0 {name=l37 lab=BLB1}
C {devices/lab_pin.sym} 280 140 0 0 {name=l38 lab=a0b}
C {devices/lab_pin.sym} 320 140 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 320 170 0 0 {name=l40 lab=DLB}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=BL0}
C {devices/iopin.sym} -700 -270 0 0 {name=p2 lab=BLB0}
C {devices/iopin.sym} -700 -240 0 0 {name=p3 lab=BL1}
C {devices/iopin.sym} -700 -210 0 0 {name=p4 lab=BLB1}
C {devices/ipin.sym} -700 -180 0 0 {name=p5 lab=A0}
C {devices/iopin.sym} -700 -150 0 0 {name=p6 lab=DL}
C {devices/iopin.sym} -700 -120 0 0 {name=p7 lab=DLB}
C {devices/iopin.sym} -700 -90 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -700 -60 0 0 {name=p9 lab=VSS}
