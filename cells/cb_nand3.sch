v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPA w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-ups, small to keep predecoder and WLE loads low} -160 -150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPB w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l8 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPC w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l11 lab=C}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l12 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MNC w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series, 1.5 times the inverter NMOS to keep the WLE and predecode loads low} 40 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 10 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} -20 40 0 0 {name=l14 lab=C}
C {devices/lab_pin.sym} 20 40 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 70 0 0 {name=l16 lab=mid1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNA w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l17 lab=mid1}
C {devices/lab_pin.sym} -20 140 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 20 140 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 170 0 0 {name=l20 lab=mid2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNB w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {WLE input C next to the output, because it arrives last} 40 -30 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 210 0 0 {name=l21 lab=mid2}
C {devices/lab_pin.sym} -20 240 0 0 {name=l22 lab=B}
C {devices/lab_pin.sym} 20 240 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 270 0 0 {name=l24 lab=VSS}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -170 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=C}
C {devices/opin.sym} -400 -110 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -400 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -50 0 0 {name=p6 lab=VSS}
