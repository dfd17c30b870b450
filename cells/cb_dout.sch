v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP w=3.0u l=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {six times the NMOS, raises the trip point so Q rises early on a falling DLB; 0.18 um long, to leak less in idle, as the read has margin} 40 -150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=DLB}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l4 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, only returns Q low during PRE} 40 10 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=Q}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=DLB}
C {devices/lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=DLB}
C {devices/opin.sym} -200 -170 0 0 {name=p2 lab=Q}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=VSS}
