v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=y}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=mic}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=fb}
C {opin.sym} -400 -250 0 0 {name=p6 lab=out}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=nbias}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=pbias}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=vcasn}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=vcasp}
T {Scaled cascode mirror with feedback resistor} -400 -480 0 0 0.4 0.4 {}

T {input side, M2 and its cascode} 0 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=n2}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=y}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {W/L 1/8 keeps y high enough for Ib at the fast corner
32 um2 for flicker} 60 215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=mic}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=vcasn}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=n2}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=vss}
T {cascode unit, holds M2 near 0.3 V, 50 mV over vdsat at the peak} 60 95 0 0 0.2 0.2 {}

T {output side, four units of M2 and of its cascode} 400 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M3A l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l9 lab=n3}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=y}
C {lab_pin.sym} 420 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 200 0 0 {name=M3B l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 170 0 1 {name=l13 lab=n3}
C {lab_pin.sym} 530 200 0 0 {name=l14 lab=y}
C {lab_pin.sym} 570 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 570 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M3C l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l17 lab=n3}
C {lab_pin.sym} 680 200 0 0 {name=l18 lab=y}
C {lab_pin.sym} 720 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 200 0 0 {name=M3D l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 170 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 830 200 0 0 {name=l22 lab=y}
C {lab_pin.sym} 870 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 870 200 0 1 {name=l24 lab=vss}
T {alpha = 4, separate units for matching} 400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=MC3A l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l25 lab=out}
C {lab_pin.sym} 380 80 0 0 {name=l26 lab=vcasn}
C {lab_pin.sym} 420 110 0 1 {name=l27 lab=n3}
C {lab_pin.sym} 420 80 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 80 0 0 {name=MC3B l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 50 0 1 {name=l29 lab=out}
C {lab_pin.sym} 530 80 0 0 {name=l30 lab=vcasn}
C {lab_pin.sym} 570 110 0 1 {name=l31 lab=n3}
C {lab_pin.sym} 570 80 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MC3C l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 50 0 1 {name=l33 lab=out}
C {lab_pin.sym} 680 80 0 0 {name=l34 lab=vcasn}
C {lab_pin.sym} 720 110 0 1 {name=l35 lab=n3}
C {lab_pin.sym} 720 80 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 80 0 0 {name=MC3D l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 50 0 1 {name=l37 lab=out}
C {lab_pin.sym} 830 80 0 0 {name=l38 lab=vcasn}
C {lab_pin.sym} 870 110 0 1 {name=l39 lab=n3}
C {lab_pin.sym} 870 80 0 1 {name=l40 lab=vss}
T {cascodes at the same density as MC2, so n3 tracks n2} 400 -5 0 0 0.2 0.2 {}

T {output load, four pbias units and their cascodes} 400 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -260 0 0 {name=ML1 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 380 -260 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 420 -230 0 1 {name=l43 lab=np}
C {lab_pin.sym} 420 -260 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -260 0 0 {name=ML2 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -290 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 530 -260 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 570 -230 0 1 {name=l47 lab=np}
C {lab_pin.sym} 570 -260 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -260 0 0 {name=ML3 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -290 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 680 -260 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 720 -230 0 1 {name=l51 lab=np}
C {lab_pin.sym} 720 -260 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -260 0 0 {name=ML4 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -290 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 830 -260 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 870 -230 0 1 {name=l55 lab=np}
C {lab_pin.sym} 870 -260 0 1 {name=l56 lab=vdd}
T {2 uA load, W/L 1: vdsat 0.13 to 0.16 V leaves the units in saturation
at the 0.20 to 0.23 V that vcasp gives them, 64 um2 each for flicker} 400 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -140 0 0 {name=MLC1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l57 lab=np}
C {lab_pin.sym} 380 -140 0 0 {name=l58 lab=vcasp}
C {lab_pin.sym} 420 -110 0 1 {name=l59 lab=out}
C {lab_pin.sym} 420 -140 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -140 0 0 {name=MLC2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -170 0 1 {name=l61 lab=np}
C {lab_pin.sym} 530 -140 0 0 {name=l62 lab=vcasp}
C {lab_pin.sym} 570 -110 0 1 {name=l63 lab=out}
C {lab_pin.sym} 570 -140 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -140 0 0 {name=MLC3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l65 lab=np}
C {lab_pin.sym} 680 -140 0 0 {name=l66 lab=vcasp}
C {lab_pin.sym} 720 -110 0 1 {name=l67 lab=out}
C {lab_pin.sym} 720 -140 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -140 0 0 {name=MLC4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -170 0 1 {name=l69 lab=np}
C {lab_pin.sym} 830 -140 0 0 {name=l70 lab=vcasp}
C {lab_pin.sym} 870 -110 0 1 {name=l71 lab=out}
C {lab_pin.sym} 870 -140 0 1 {name=l72 lab=vdd}
T {cascode units, output resistance for the loop gain} 400 -90 0 0 0.2 0.2 {}

T {compensation and feedback} 1100 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1100 80 0 0 {name=CC model=cap_cmim w=28.85e-6 l=28.85e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1100 50 0 1 {name=l73 lab=out}
C {lab_pin.sym} 1100 110 0 1 {name=l74 lab=y}
T {Cc 5 pF Miller, splits the mic and out poles;
four 28.85u units as drawn (the kit's Magic device stops at 30u)} 1130 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 200 0 0 {name=RF w=1e-6 l=483e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 170 0 1 {name=l75 lab=out}
C {lab_pin.sym} 1100 230 0 1 {name=l76 lab=fb}
T {Rf 125 kOhm, Rm = Rf alpha / (1 + alpha);
drawn as twelve 40.25u rppd strips in series} 1130 190 0 0 0.2 0.2 {}

