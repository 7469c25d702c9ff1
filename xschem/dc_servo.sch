v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=sense}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=mic}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=itail}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=acquire}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=en}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=y}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=RS w=4e-6 l=180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 70 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 200 130 0 1 {name=l2 lab=servo_source}
T {11.7k, 0.21 V at 16 uA wcs} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MS w=1000u l=1u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l3 lab=mic}
C {lab_pin.sym} 480 100 0 0 {name=l4 lab=servo_gate}
C {lab_pin.sym} 520 70 0 1 {name=l5 lab=servo_source}
C {lab_pin.sym} 520 100 0 1 {name=l6 lab=vdd}
T {weak inversion, flicker vs gate leakage} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CI model=cap_cmim w=70e-6 l=70e-6 m=66 spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l7 lab=servo_gate}
C {lab_pin.sym} 800 130 0 1 {name=l8 lab=vdd}
T {485 pF, proportional crossover} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MFS w=0.5u l=160u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1080 100 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 1120 130 0 1 {name=l11 lab=sense_shift}
C {lab_pin.sym} 1120 100 0 1 {name=l12 lab=vss}
T {level shift, room for tail} 1040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MFSB w=1u l=20u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l13 lab=sense_shift}
C {lab_pin.sym} 1380 100 0 0 {name=l14 lab=itail}
C {lab_pin.sym} 1420 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l16 lab=vss}
T {eight units: 45 to 60 mV more shift than four, and less noise} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MFR w=0.5u l=160u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 1720 130 0 1 {name=l19 lab=vref_shift}
C {lab_pin.sym} 1720 100 0 1 {name=l20 lab=vss}
T {level shift, room for tail} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MFRB w=1u l=20u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l21 lab=vref_shift}
C {lab_pin.sym} 180 350 0 0 {name=l22 lab=itail}
C {lab_pin.sym} 220 380 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 350 0 1 {name=l24 lab=vss}
T {matches MFSB} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=MIS w=10u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 320 0 1 {name=l25 lab=servo_gate}
C {lab_pin.sym} 480 350 0 0 {name=l26 lab=sense_shift}
C {lab_pin.sym} 520 380 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 520 350 0 1 {name=l28 lab=vss}
T {W/L 1/4, tail 10 to 17 mV lower: with the followers, MIS saturated under 0.32 V at ss, 70 C} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=MIR w=10u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l29 lab=mirror}
C {lab_pin.sym} 780 350 0 0 {name=l30 lab=vref_shift}
C {lab_pin.sym} 820 380 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 820 350 0 1 {name=l32 lab=vss}
T {matches MIS} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 350 0 0 {name=MLD w=10u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 380 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} 1080 350 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 1120 320 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1120 350 0 1 {name=l36 lab=vdd}
T {area for flicker} 1040 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 350 0 0 {name=MLO w=10u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 380 0 1 {name=l37 lab=servo_gate}
C {lab_pin.sym} 1380 350 0 0 {name=l38 lab=mirror}
C {lab_pin.sym} 1420 320 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1420 350 0 1 {name=l40 lab=vdd}
T {area for flicker} 1340 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 350 0 0 {name=MTAIL w=1u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 320 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1680 350 0 0 {name=l42 lab=itail}
C {lab_pin.sym} 1720 380 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1720 350 0 1 {name=l44 lab=vss}
T {one itail unit} 1640 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MIS1 w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l45 lab=integrator_sense}
C {lab_pin.sym} 180 600 0 0 {name=l46 lab=sense_shift}
C {lab_pin.sym} 220 630 0 1 {name=l47 lab=integrator_tail}
C {lab_pin.sym} 220 600 0 1 {name=l48 lab=vss}
T {matched to MIR1} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MIR1 w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l49 lab=integrator_ref}
C {lab_pin.sym} 480 600 0 0 {name=l50 lab=vref_shift}
C {lab_pin.sym} 520 630 0 1 {name=l51 lab=integrator_tail}
C {lab_pin.sym} 520 600 0 1 {name=l52 lab=vss}
T {matched to MIS1} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MLS1 w=1u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l53 lab=integrator_sense}
C {lab_pin.sym} 780 600 0 0 {name=l54 lab=integrator_sense}
C {lab_pin.sym} 820 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l56 lab=vdd}
T {mirror input, saturated as a diode at fast} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=MLR1 w=1u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 630 0 1 {name=l57 lab=integrator_ref}
C {lab_pin.sym} 1080 600 0 0 {name=l58 lab=integrator_ref}
C {lab_pin.sym} 1120 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1120 600 0 1 {name=l60 lab=vdd}
T {mirror input, saturated as a diode at fast} 1040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MOS1 w=1u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l61 lab=integrator}
C {lab_pin.sym} 1380 600 0 0 {name=l62 lab=integrator_sense}
C {lab_pin.sym} 1420 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1420 600 0 1 {name=l64 lab=vdd}
T {sources I_sense} 1340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MOR1 w=1u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 630 0 1 {name=l65 lab=integrator_return}
C {lab_pin.sym} 1680 600 0 0 {name=l66 lab=integrator_ref}
C {lab_pin.sym} 1720 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1720 600 0 1 {name=l68 lab=vdd}
T {copies I_ref} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 850 0 0 {name=MNR1 w=0.15u l=250u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 820 0 1 {name=l69 lab=integrator_return}
C {lab_pin.sym} 180 850 0 0 {name=l70 lab=integrator_return}
C {lab_pin.sym} 220 880 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 220 850 0 1 {name=l72 lab=vss}
T {return mirror, saturated as a diode at fast} 140 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 850 0 0 {name=MNO1 w=0.15u l=250u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 820 0 1 {name=l73 lab=integrator}
C {lab_pin.sym} 480 850 0 0 {name=l74 lab=integrator_return}
C {lab_pin.sym} 520 880 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 520 850 0 1 {name=l76 lab=vss}
T {sinks I_ref, output down to 0.1 V} 440 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 850 0 0 {name=MTAIL1 w=1u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 1 {name=l77 lab=integrator_tail}
C {lab_pin.sym} 780 850 0 0 {name=l78 lab=itail}
C {lab_pin.sym} 820 880 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 850 0 1 {name=l80 lab=vss}
T {one unit, gm against the MG2 gate leakage} 740 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 850 0 0 {name=CINT model=cap_cmim w=70e-6 l=70e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 1100 820 0 1 {name=l81 lab=integrator}
C {lab_pin.sym} 1100 880 0 1 {name=l82 lab=vss}
T {88 pF, zero below 0.3 fc} 1040 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 850 0 0 {name=MG2 w=0.15u l=200u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 820 0 1 {name=l83 lab=servo_gate}
C {lab_pin.sym} 1380 850 0 0 {name=l84 lab=integrator}
C {lab_pin.sym} 1420 880 0 1 {name=l85 lab=sink_mid}
C {lab_pin.sym} 1420 850 0 1 {name=l86 lab=vss}
T {supplies the gate leakage, long for Vgs at fast} 1340 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 850 0 0 {name=MG2D w=0.15u l=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 820 0 1 {name=l87 lab=sink_mid}
C {lab_pin.sym} 1680 850 0 0 {name=l88 lab=sink_mid}
C {lab_pin.sym} 1720 880 0 1 {name=l89 lab=sink_foot}
C {lab_pin.sym} 1720 850 0 1 {name=l90 lab=vss}
T {lifts the integrator above 0.15 V at fast} 1640 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MG2L w=1u l=20u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l91 lab=sink_foot}
C {lab_pin.sym} 180 1100 0 0 {name=l92 lab=itail}
C {lab_pin.sym} 220 1130 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=l94 lab=vss}
T {limits windup to 10 units, above the boosted OTA's own offset current} 140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=MBFEED w=0.5u l=10u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1130 0 1 {name=l95 lab=boost_feed}
C {lab_pin.sym} 480 1100 0 0 {name=l96 lab=pullup_bias}
C {lab_pin.sym} 520 1070 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 520 1100 0 1 {name=l98 lab=vdd}
T {24 units into the replica, OTA tail x25} 440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MBFSW w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l99 lab=boost_feed}
C {lab_pin.sym} 780 1100 0 0 {name=l100 lab=acquire}
C {lab_pin.sym} 820 1130 0 1 {name=l101 lab=boost_ref}
C {lab_pin.sym} 820 1100 0 1 {name=l102 lab=vss}
T {feed on in acquire} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MBREP1 w=0.15u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l103 lab=boost_ref}
C {lab_pin.sym} 1080 1100 0 0 {name=l104 lab=boost_ref}
C {lab_pin.sym} 1120 1130 0 1 {name=l105 lab=boost_rep_mid}
C {lab_pin.sym} 1120 1100 0 1 {name=l106 lab=vss}
T {replica of MAP1, MAP2} 1040 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=MBREP2 w=0.15u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l107 lab=boost_rep_mid}
C {lab_pin.sym} 1380 1100 0 0 {name=l108 lab=boost_ref}
C {lab_pin.sym} 1420 1130 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1420 1100 0 1 {name=l110 lab=vss}
T {replica of MAP1, MAP2} 1340 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1100 0 0 {name=MBSW1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1070 0 1 {name=l111 lab=boost_ref}
C {lab_pin.sym} 1680 1100 0 0 {name=l112 lab=acquire}
C {lab_pin.sym} 1720 1130 0 1 {name=l113 lab=boost_mid}
C {lab_pin.sym} 1720 1100 0 1 {name=l114 lab=vss}
T {copies the replica, stacked for low leakage} 1640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1350 0 0 {name=MBSW2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1320 0 1 {name=l115 lab=boost_mid}
C {lab_pin.sym} 180 1350 0 0 {name=l116 lab=acquire}
C {lab_pin.sym} 220 1380 0 1 {name=l117 lab=boost}
C {lab_pin.sym} 220 1350 0 1 {name=l118 lab=vss}
T {copies the replica, stacked for low leakage} 140 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1350 0 0 {name=CB model=cap_cmim w=70e-6 l=70e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 500 1320 0 1 {name=l119 lab=boost}
C {lab_pin.sym} 500 1380 0 1 {name=l120 lab=vss}
T {29 pF, tail falls e-fold in 13 to 21 ms} 440 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1350 0 0 {name=MBS1 w=1u l=400u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1320 0 1 {name=l121 lab=boost}
C {lab_pin.sym} 780 1350 0 0 {name=l122 lab=itail}
C {lab_pin.sym} 820 1380 0 1 {name=l123 lab=boost_s1}
C {lab_pin.sym} 820 1350 0 1 {name=l124 lab=vss}
T {ramp, about 1/70 of a unit at typical for the eight} 740 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1350 0 0 {name=MBS2 w=1u l=400u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1320 0 1 {name=l125 lab=boost_s1}
C {lab_pin.sym} 1080 1350 0 0 {name=l126 lab=itail}
C {lab_pin.sym} 1120 1380 0 1 {name=l127 lab=boost_s2}
C {lab_pin.sym} 1120 1350 0 1 {name=l128 lab=vss}
T {ramp, about 1/70 of a unit at typical for the eight} 1040 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1350 0 0 {name=MBS3 w=1u l=400u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1320 0 1 {name=l129 lab=boost_s2}
C {lab_pin.sym} 1380 1350 0 0 {name=l130 lab=itail}
C {lab_pin.sym} 1420 1380 0 1 {name=l131 lab=boost_s3}
C {lab_pin.sym} 1420 1350 0 1 {name=l132 lab=vss}
T {ramp, about 1/70 of a unit at typical for the eight} 1340 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1350 0 0 {name=MBS4 w=1u l=400u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1320 0 1 {name=l133 lab=boost_s3}
C {lab_pin.sym} 1680 1350 0 0 {name=l134 lab=itail}
C {lab_pin.sym} 1720 1380 0 1 {name=l135 lab=boost_s4}
C {lab_pin.sym} 1720 1350 0 1 {name=l136 lab=vss}
T {ramp, about 1/70 of a unit at typical for the eight} 1640 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MBS5 w=1u l=400u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l137 lab=boost_s4}
C {lab_pin.sym} 180 1600 0 0 {name=l138 lab=itail}
C {lab_pin.sym} 220 1630 0 1 {name=l139 lab=boost_s5}
C {lab_pin.sym} 220 1600 0 1 {name=l140 lab=vss}
T {ramp, about 1/70 of a unit at typical for the eight} 140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MBS6 w=1u l=400u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l141 lab=boost_s5}
C {lab_pin.sym} 480 1600 0 0 {name=l142 lab=itail}
C {lab_pin.sym} 520 1630 0 1 {name=l143 lab=boost_s6}
C {lab_pin.sym} 520 1600 0 1 {name=l144 lab=vss}
T {ramp, about 1/70 of a unit at typical for the eight} 440 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MBS7 w=1u l=400u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l145 lab=boost_s6}
C {lab_pin.sym} 780 1600 0 0 {name=l146 lab=itail}
C {lab_pin.sym} 820 1630 0 1 {name=l147 lab=boost_s7}
C {lab_pin.sym} 820 1600 0 1 {name=l148 lab=vss}
T {ramp, about 1/70 of a unit at typical for the eight} 740 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=MBS8 w=1u l=400u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 1 {name=l149 lab=boost_s7}
C {lab_pin.sym} 1080 1600 0 0 {name=l150 lab=itail}
C {lab_pin.sym} 1120 1630 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1120 1600 0 1 {name=l152 lab=vss}
T {ramp, about 1/70 of a unit at typical for the eight} 1040 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MAP1 w=0.15u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l153 lab=tail}
C {lab_pin.sym} 1380 1600 0 0 {name=l154 lab=boost}
C {lab_pin.sym} 1420 1630 0 1 {name=l155 lab=boost_p_mid}
C {lab_pin.sym} 1420 1600 0 1 {name=l156 lab=vss}
T {24 units at the replica level} 1340 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1600 0 0 {name=MAP2 w=0.15u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1570 0 1 {name=l157 lab=boost_p_mid}
C {lab_pin.sym} 1680 1600 0 0 {name=l158 lab=boost}
C {lab_pin.sym} 1720 1630 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1720 1600 0 1 {name=l160 lab=vss}
T {stacked for low leakage} 1640 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1850 0 0 {name=MAI1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1820 0 1 {name=l161 lab=integrator_tail}
C {lab_pin.sym} 180 1850 0 0 {name=l162 lab=boost}
C {lab_pin.sym} 220 1880 0 1 {name=l163 lab=boost_i1}
C {lab_pin.sym} 220 1850 0 1 {name=l164 lab=vss}
T {four in series, an eighth of MAP1: integral path about x4 in acquire} 140 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1850 0 0 {name=MAI2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1820 0 1 {name=l165 lab=boost_i1}
C {lab_pin.sym} 480 1850 0 0 {name=l166 lab=boost}
C {lab_pin.sym} 520 1880 0 1 {name=l167 lab=boost_i2}
C {lab_pin.sym} 520 1850 0 1 {name=l168 lab=vss}
T {the release's integral share, between windup and lag} 440 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1850 0 0 {name=MAI3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1820 0 1 {name=l169 lab=boost_i2}
C {lab_pin.sym} 780 1850 0 0 {name=l170 lab=boost}
C {lab_pin.sym} 820 1880 0 1 {name=l171 lab=boost_i3}
C {lab_pin.sym} 820 1850 0 1 {name=l172 lab=vss}
T {stacked} 740 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1850 0 0 {name=MAI4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1820 0 1 {name=l173 lab=boost_i3}
C {lab_pin.sym} 1080 1850 0 0 {name=l174 lab=boost}
C {lab_pin.sym} 1120 1880 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1120 1850 0 1 {name=l176 lab=vss}
T {stacked} 1040 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1850 0 0 {name=MBD w=1u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1820 0 1 {name=l177 lab=itail}
C {lab_pin.sym} 1380 1850 0 0 {name=l178 lab=itail}
C {lab_pin.sym} 1420 1880 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1420 1850 0 1 {name=l180 lab=vss}
T {itail diode, unit} 1340 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1850 0 0 {name=MPF w=1u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1820 0 1 {name=l181 lab=pullup_bias}
C {lab_pin.sym} 1680 1850 0 0 {name=l182 lab=itail}
C {lab_pin.sym} 1720 1880 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1720 1850 0 1 {name=l184 lab=vss}
T {one unit} 1640 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2100 0 0 {name=MPD w=0.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2130 0 1 {name=l185 lab=pullup_bias}
C {lab_pin.sym} 180 2100 0 0 {name=l186 lab=pullup_bias}
C {lab_pin.sym} 220 2070 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 220 2100 0 1 {name=l188 lab=vdd}
T {pull-up diode} 140 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2100 0 0 {name=MPU w=0.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2130 0 1 {name=l189 lab=detect}
C {lab_pin.sym} 480 2100 0 0 {name=l190 lab=pullup_bias}
C {lab_pin.sym} 520 2070 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 520 2100 0 1 {name=l192 lab=vdd}
T {3 nA pull-up} 440 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MDET w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l193 lab=detect}
C {lab_pin.sym} 780 2100 0 0 {name=l194 lab=y}
C {lab_pin.sym} 820 2130 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 820 2100 0 1 {name=l196 lab=vss}
T {trips at y = 0.06 to 0.25 V} 740 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2100 0 0 {name=MRS1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 1 {name=l197 lab=servo_gate}
C {lab_pin.sym} 1080 2100 0 0 {name=l198 lab=detect}
C {lab_pin.sym} 1120 2130 0 1 {name=l199 lab=rescue_mid}
C {lab_pin.sym} 1120 2100 0 1 {name=l200 lab=vss}
T {stacked for low leakage} 1040 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2100 0 0 {name=MRS2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l201 lab=rescue_mid}
C {lab_pin.sym} 1380 2100 0 0 {name=l202 lab=detect}
C {lab_pin.sym} 1420 2130 0 1 {name=l203 lab=rescue_sink}
C {lab_pin.sym} 1420 2100 0 1 {name=l204 lab=vss}
T {stacked for low leakage} 1340 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2100 0 0 {name=MRES w=1u l=20u ng=1 m=200 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2070 0 1 {name=l205 lab=rescue_sink}
C {lab_pin.sym} 1680 2100 0 0 {name=l206 lab=itail}
C {lab_pin.sym} 1720 2130 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1720 2100 0 1 {name=l208 lab=vss}
T {200 units, beats acquire tail} 1640 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2350 0 0 {name=MINVP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2380 0 1 {name=l209 lab=enable_n}
C {lab_pin.sym} 180 2350 0 0 {name=l210 lab=en}
C {lab_pin.sym} 220 2320 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 220 2350 0 1 {name=l212 lab=vdd}
T {en inverter} 140 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2350 0 0 {name=MINVN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2320 0 1 {name=l213 lab=enable_n}
C {lab_pin.sym} 480 2350 0 0 {name=l214 lab=en}
C {lab_pin.sym} 520 2380 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 520 2350 0 1 {name=l216 lab=vss}
T {en inverter} 440 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2350 0 0 {name=MOFF w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2380 0 1 {name=l217 lab=servo_gate}
C {lab_pin.sym} 780 2350 0 0 {name=l218 lab=en}
C {lab_pin.sym} 820 2320 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 820 2350 0 1 {name=l220 lab=vdd}
T {servo off, low leakage} 740 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2350 0 0 {name=MSENSE w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2320 0 1 {name=l221 lab=sense}
C {lab_pin.sym} 1080 2350 0 0 {name=l222 lab=enable_n}
C {lab_pin.sym} 1120 2380 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1120 2350 0 1 {name=l224 lab=vss}
T {sense to vss} 1040 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2350 0 0 {name=MBOFF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2320 0 1 {name=l225 lab=itail}
C {lab_pin.sym} 1380 2350 0 0 {name=l226 lab=enable_n}
C {lab_pin.sym} 1420 2380 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1420 2350 0 1 {name=l228 lab=vss}
T {mirrors off} 1340 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2350 0 0 {name=MDOFF w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 2320 0 1 {name=l229 lab=detect}
C {lab_pin.sym} 1680 2350 0 0 {name=l230 lab=enable_n}
C {lab_pin.sym} 1720 2380 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1720 2350 0 1 {name=l232 lab=vss}
T {rescue off} 1640 2400 0 0 0.2 0.2 {}
C {capa.sym} 200 2700 0 0 {name=CW1 value=40f}
C {lab_pin.sym} 200 2670 0 1 {name=l233 lab=servo_gate}
C {lab_pin.sym} 200 2730 0 1 {name=l234 lab=vss}
C {capa.sym} 320 2700 0 0 {name=CW2 value=20f}
C {lab_pin.sym} 320 2670 0 1 {name=l235 lab=servo_source}
C {lab_pin.sym} 320 2730 0 1 {name=l236 lab=vss}
C {capa.sym} 440 2700 0 0 {name=CW3 value=10f}
C {lab_pin.sym} 440 2670 0 1 {name=l237 lab=tail}
C {lab_pin.sym} 440 2730 0 1 {name=l238 lab=vss}
C {capa.sym} 560 2700 0 0 {name=CW4 value=10f}
C {lab_pin.sym} 560 2670 0 1 {name=l239 lab=sense_shift}
C {lab_pin.sym} 560 2730 0 1 {name=l240 lab=vss}
C {capa.sym} 680 2700 0 0 {name=CW5 value=10f}
C {lab_pin.sym} 680 2670 0 1 {name=l241 lab=vref_shift}
C {lab_pin.sym} 680 2730 0 1 {name=l242 lab=vss}
C {capa.sym} 800 2700 0 0 {name=CW6 value=10f}
C {lab_pin.sym} 800 2670 0 1 {name=l243 lab=mirror}
C {lab_pin.sym} 800 2730 0 1 {name=l244 lab=vss}
C {capa.sym} 920 2700 0 0 {name=CW7 value=20f}
C {lab_pin.sym} 920 2670 0 1 {name=l245 lab=itail}
C {lab_pin.sym} 920 2730 0 1 {name=l246 lab=vss}
C {capa.sym} 1040 2700 0 0 {name=CW8 value=10f}
C {lab_pin.sym} 1040 2670 0 1 {name=l247 lab=integrator_tail}
C {lab_pin.sym} 1040 2730 0 1 {name=l248 lab=vss}
C {capa.sym} 1160 2700 0 0 {name=CW9 value=10f}
C {lab_pin.sym} 1160 2670 0 1 {name=l249 lab=integrator_sense}
C {lab_pin.sym} 1160 2730 0 1 {name=l250 lab=vss}
C {capa.sym} 1280 2700 0 0 {name=CW10 value=10f}
C {lab_pin.sym} 1280 2670 0 1 {name=l251 lab=integrator_ref}
C {lab_pin.sym} 1280 2730 0 1 {name=l252 lab=vss}
C {capa.sym} 1400 2700 0 0 {name=CW11 value=10f}
C {lab_pin.sym} 1400 2670 0 1 {name=l253 lab=integrator_return}
C {lab_pin.sym} 1400 2730 0 1 {name=l254 lab=vss}
C {capa.sym} 1520 2700 0 0 {name=CW12 value=20f}
C {lab_pin.sym} 1520 2670 0 1 {name=l255 lab=integrator}
C {lab_pin.sym} 1520 2730 0 1 {name=l256 lab=vss}
C {capa.sym} 1640 2700 0 0 {name=CW13 value=5f}
C {lab_pin.sym} 1640 2670 0 1 {name=l257 lab=sink_mid}
C {lab_pin.sym} 1640 2730 0 1 {name=l258 lab=vss}
C {capa.sym} 1760 2700 0 0 {name=CW14 value=5f}
C {lab_pin.sym} 1760 2670 0 1 {name=l259 lab=sink_foot}
C {lab_pin.sym} 1760 2730 0 1 {name=l260 lab=vss}
C {capa.sym} 1880 2700 0 0 {name=CW15 value=10f}
C {lab_pin.sym} 1880 2670 0 1 {name=l261 lab=boost}
C {lab_pin.sym} 1880 2730 0 1 {name=l262 lab=vss}
C {capa.sym} 2000 2700 0 0 {name=CW16 value=10f}
C {lab_pin.sym} 2000 2670 0 1 {name=l263 lab=boost_ref}
C {lab_pin.sym} 2000 2730 0 1 {name=l264 lab=vss}
C {capa.sym} 2120 2700 0 0 {name=CW17 value=5f}
C {lab_pin.sym} 2120 2670 0 1 {name=l265 lab=detect}
C {lab_pin.sym} 2120 2730 0 1 {name=l266 lab=vss}
C {capa.sym} 2240 2700 0 0 {name=CW18 value=10f}
C {lab_pin.sym} 2240 2670 0 1 {name=l267 lab=rescue_sink}
C {lab_pin.sym} 2240 2730 0 1 {name=l268 lab=vss}
C {capa.sym} 2360 2700 0 0 {name=CW19 value=5f}
C {lab_pin.sym} 2360 2670 0 1 {name=l269 lab=rescue_mid}
C {lab_pin.sym} 2360 2730 0 1 {name=l270 lab=vss}
C {capa.sym} 2480 2700 0 0 {name=CW20 value=20f}
C {lab_pin.sym} 2480 2670 0 1 {name=l271 lab=boost_feed}
C {lab_pin.sym} 2480 2730 0 1 {name=l272 lab=vss}
C {capa.sym} 2600 2700 0 0 {name=CW21 value=5f}
C {lab_pin.sym} 2600 2670 0 1 {name=l273 lab=boost_mid}
C {lab_pin.sym} 2600 2730 0 1 {name=l274 lab=vss}
C {capa.sym} 2720 2700 0 0 {name=CW22 value=5f}
C {lab_pin.sym} 2720 2670 0 1 {name=l275 lab=pullup_bias}
C {lab_pin.sym} 2720 2730 0 1 {name=l276 lab=vss}
C {capa.sym} 2840 2700 0 0 {name=CW23 value=10f}
C {lab_pin.sym} 2840 2670 0 1 {name=l277 lab=enable_n}
C {lab_pin.sym} 2840 2730 0 1 {name=l278 lab=vss}
T {wire loads} 200 2750 0 0 0.2 0.2 {}
T {Written by xschem/dc_servo_sch.py from its device table; edit the script, not this file} -400 -480 0 0 0.2 0.2 {}
