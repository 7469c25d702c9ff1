v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=mic}
C {opin.sym} -300 -210 0 0 {name=p4 lab=y}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=vb_fvf}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=nbias}
T {Flipped voltage follower input cell} -300 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=10u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=mic}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=vb_fvf}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=mic}
T {400 um2 gate: flicker reaches out one to one
weak inversion at 0.5 uA, own n-well on mic
one finger, as the replica in bias_gen} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MIb l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=y}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=ib_mid}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MIb2 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l15 lab=ib_mid}
C {lab_pin.sym} -20 180 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 60 0 0 {name=MIb3 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 30 0 1 {name=l19 lab=y}
C {lab_pin.sym} 130 60 0 0 {name=l20 lab=nbias}
C {lab_pin.sym} 170 90 0 1 {name=l21 lab=ib_mid}
C {lab_pin.sym} 170 60 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 180 0 0 {name=MIb4 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 150 0 1 {name=l23 lab=ib_mid}
C {lab_pin.sym} 130 180 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 170 210 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 170 180 0 1 {name=l26 lab=vss}
T {Ib: two pairs of nbias units in series, in parallel
the W/L of one unit at 0.5 uA, four times its area for flicker} 60 230 0 0 0.2 0.2 {}
