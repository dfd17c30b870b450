v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=MPA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-ups, one alone matches the stack} -60 -150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l8 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series at the inverter NMOS width, the inverter after it restores the edge} 40 -10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 10 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} -20 40 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 20 40 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 70 0 0 {name=l12 lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} -20 140 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 20 140 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 170 0 0 {name=l16 lab=VSS}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=B}
C {devices/opin.sym} -300 -140 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=VSS}
