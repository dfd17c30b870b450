v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOCAL PHASE INVERTER} -300 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPPH w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {runs from VDD, so PRE from the always-on rail lands on gates only; minimum and long, so a PRE high 0.24 V below the core leaks little and the pin sees little gate} -160 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l3 lab=PRE}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l4 lab=preb}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MNPH w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l5 lab=preb}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l6 lab=PRE}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l8 lab=VSS}
T {INPUT GATE} -300 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MNIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, the pin driver sees one TG} -160 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l9 lab=D}
C {devices/lab_pin.sym} -220 0 0 0 {name=l10 lab=PRE}
C {devices/lab_pin.sym} -180 0 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -180 30 0 0 {name=l12 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 120 0 0 {name=MPIN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 90 0 0 {name=l13 lab=D}
C {devices/lab_pin.sym} -220 120 0 0 {name=l14 lab=preb}
C {devices/lab_pin.sym} -180 120 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} -180 150 0 0 {name=l16 lab=x}
T {STORAGE LOOP} 100 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPF w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l20 lab=xb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l21 lab=xb}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPK w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feedback inverter, minimum, because the loop never fights the input gate} 240 -110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l27 lab=xb}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l28 lab=fb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=MNK w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 10 0 0 {name=l29 lab=fb}
C {devices/lab_pin.sym} 180 40 0 0 {name=l30 lab=xb}
C {devices/lab_pin.sym} 220 40 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 70 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MNFB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {feedback gate, open only while PRE is low} 240 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 130 0 0 {name=l33 lab=fb}
C {devices/lab_pin.sym} 180 160 0 0 {name=l34 lab=preb}
C {devices/lab_pin.sym} 220 160 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 190 0 0 {name=l36 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 280 0 0 {name=MPFB w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 250 0 0 {name=l37 lab=fb}
C {devices/lab_pin.sym} 180 280 0 0 {name=l38 lab=PRE}
C {devices/lab_pin.sym} 220 280 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 220 310 0 0 {name=l40 lab=x}
T {OUTPUT BUFFER} 500 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPO w=2.0u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the column select of four slices, about 40 fF} 640 -350 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l43 lab=xb}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l44 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNO w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l45 lab=Q}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l46 lab=xb}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l48 lab=VSS}
C {devices/ipin.sym} -500 -300 0 0 {name=p1 lab=D}
C {devices/opin.sym} -500 -270 0 0 {name=p2 lab=Q}
C {devices/ipin.sym} -500 -240 0 0 {name=p3 lab=PRE}
C {devices/iopin.sym} -500 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -500 -180 0 0 {name=p5 lab=VSS}
