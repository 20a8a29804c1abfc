v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=G}
C {iopin.sym} -300 60 0 0 {name=p2 lab=A}
C {iopin.sym} -300 120 0 0 {name=p3 lab=B}
C {iopin.sym} -300 180 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
