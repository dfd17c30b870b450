v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CROSS-COUPLED PAIR} -180 -260 0 0 0.3 0.3 {}
T {STORAGE NODE Q (BL SIDE)} -180 -230 0 0 0.2 0.2 {}
T {STORAGE NODE QB (BLB SIDE)} 180 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -120 0 0 {name=MPU1 w=0.15u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum width and 0.25 um long, so the access device wins a write at sf_cold} -60 -170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l3 lab=QB}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l4 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 20 0 0 {name=MPD1 w=0.40u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twice the access width, cell ratio 2 for read SNM at 0.855 V} -60 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l5 lab=Q}
C {devices/lab_pin.sym} -120 20 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} -80 20 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -80 50 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MPU2 w=0.15u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum pull-up, as MPU1} 340 -170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l11 lab=Q}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l12 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=MPD2 w=0.40u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPD1} 340 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l13 lab=QB}
C {devices/lab_pin.sym} 280 20 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 320 20 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 50 0 0 {name=l16 lab=VSS}
T {ACCESS} -180 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=MPG1 w=0.20u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pull-down width, so the cell ratio is 2} -60 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -80 170 0 0 {name=l17 lab=BL}
C {devices/lab_pin.sym} -120 200 0 0 {name=l18 lab=WL}
C {devices/lab_pin.sym} -80 200 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -80 230 0 0 {name=l20 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MPG2 w=0.20u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MPG1} 340 170 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 320 170 0 0 {name=l21 lab=BLB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22 lab=WL}
C {devices/lab_pin.sym} 320 200 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 230 0 0 {name=l24 lab=QB}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -400 -110 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VSS}
