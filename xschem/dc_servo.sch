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
T {485 pF sets f_low} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MFS w=0.5u l=160u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1080 100 0 0 {name=l10 lab=sense}
C {lab_pin.sym} 1120 130 0 1 {name=l11 lab=sense_shift}
C {lab_pin.sym} 1120 100 0 1 {name=l12 lab=vss}
T {level shift, room for tail} 1040 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MFSB w=1u l=20u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l13 lab=sense_shift}
C {lab_pin.sym} 1380 100 0 0 {name=l14 lab=itail}
C {lab_pin.sym} 1420 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l16 lab=vss}
T {four units} 1340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MFR w=0.5u l=160u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 1720 130 0 1 {name=l19 lab=vref_shift}
C {lab_pin.sym} 1720 100 0 1 {name=l20 lab=vss}
T {level shift, room for tail} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MFRB w=1u l=20u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l21 lab=vref_shift}
C {lab_pin.sym} 180 350 0 0 {name=l22 lab=itail}
C {lab_pin.sym} 220 380 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 350 0 1 {name=l24 lab=vss}
T {four units} 140 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=MIS w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 320 0 1 {name=l25 lab=servo_gate}
C {lab_pin.sym} 480 350 0 0 {name=l26 lab=sense_shift}
C {lab_pin.sym} 520 380 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 520 350 0 1 {name=l28 lab=vss}
T {area for flicker} 440 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=MIR w=10u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 1 {name=l29 lab=mirror}
C {lab_pin.sym} 780 350 0 0 {name=l30 lab=vref_shift}
C {lab_pin.sym} 820 380 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 820 350 0 1 {name=l32 lab=vss}
T {area for flicker} 740 400 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MASW1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 180 600 0 0 {name=l46 lab=acquire}
C {lab_pin.sym} 220 630 0 1 {name=l47 lab=acquire_mid}
C {lab_pin.sym} 220 600 0 1 {name=l48 lab=vss}
T {stacked for low leakage} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MASW2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l49 lab=acquire_mid}
C {lab_pin.sym} 480 600 0 0 {name=l50 lab=acquire}
C {lab_pin.sym} 520 630 0 1 {name=l51 lab=acquire_tail}
C {lab_pin.sym} 520 600 0 1 {name=l52 lab=vss}
T {stacked for low leakage} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MACQ w=1u l=20u ng=1 m=99 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l53 lab=acquire_tail}
C {lab_pin.sym} 780 600 0 0 {name=l54 lab=itail}
C {lab_pin.sym} 820 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l56 lab=vss}
T {99 units, tail x100} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MBD w=1u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l57 lab=itail}
C {lab_pin.sym} 1080 600 0 0 {name=l58 lab=itail}
C {lab_pin.sym} 1120 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l60 lab=vss}
T {itail diode, unit} 1040 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MPF w=1u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l61 lab=pullup_bias}
C {lab_pin.sym} 1380 600 0 0 {name=l62 lab=itail}
C {lab_pin.sym} 1420 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=l64 lab=vss}
T {one unit} 1340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=MPD w=0.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 630 0 1 {name=l65 lab=pullup_bias}
C {lab_pin.sym} 1680 600 0 0 {name=l66 lab=pullup_bias}
C {lab_pin.sym} 1720 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1720 600 0 1 {name=l68 lab=vdd}
T {pull-up diode} 1640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 850 0 0 {name=MPU w=0.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 880 0 1 {name=l69 lab=detect}
C {lab_pin.sym} 180 850 0 0 {name=l70 lab=pullup_bias}
C {lab_pin.sym} 220 820 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 220 850 0 1 {name=l72 lab=vdd}
T {3 nA pull-up} 140 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 850 0 0 {name=MDET w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 820 0 1 {name=l73 lab=detect}
C {lab_pin.sym} 480 850 0 0 {name=l74 lab=y}
C {lab_pin.sym} 520 880 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 520 850 0 1 {name=l76 lab=vss}
T {trips at y = 0.06 to 0.25 V} 440 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 850 0 0 {name=MRS1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 820 0 1 {name=l77 lab=servo_gate}
C {lab_pin.sym} 780 850 0 0 {name=l78 lab=detect}
C {lab_pin.sym} 820 880 0 1 {name=l79 lab=rescue_mid}
C {lab_pin.sym} 820 850 0 1 {name=l80 lab=vss}
T {stacked for low leakage} 740 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 850 0 0 {name=MRS2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 820 0 1 {name=l81 lab=rescue_mid}
C {lab_pin.sym} 1080 850 0 0 {name=l82 lab=detect}
C {lab_pin.sym} 1120 880 0 1 {name=l83 lab=rescue_sink}
C {lab_pin.sym} 1120 850 0 1 {name=l84 lab=vss}
T {stacked for low leakage} 1040 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 850 0 0 {name=MRES w=1u l=20u ng=1 m=200 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 820 0 1 {name=l85 lab=rescue_sink}
C {lab_pin.sym} 1380 850 0 0 {name=l86 lab=itail}
C {lab_pin.sym} 1420 880 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1420 850 0 1 {name=l88 lab=vss}
T {200 units, beats acquire tail} 1340 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 850 0 0 {name=MINVP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 880 0 1 {name=l89 lab=enable_n}
C {lab_pin.sym} 1680 850 0 0 {name=l90 lab=en}
C {lab_pin.sym} 1720 820 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1720 850 0 1 {name=l92 lab=vdd}
T {en inverter} 1640 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MINVN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l93 lab=enable_n}
C {lab_pin.sym} 180 1100 0 0 {name=l94 lab=en}
C {lab_pin.sym} 220 1130 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=l96 lab=vss}
T {en inverter} 140 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=MOFF w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1130 0 1 {name=l97 lab=servo_gate}
C {lab_pin.sym} 480 1100 0 0 {name=l98 lab=en}
C {lab_pin.sym} 520 1070 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 520 1100 0 1 {name=l100 lab=vdd}
T {servo off, low leakage} 440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MSENSE w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l101 lab=sense}
C {lab_pin.sym} 780 1100 0 0 {name=l102 lab=enable_n}
C {lab_pin.sym} 820 1130 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 820 1100 0 1 {name=l104 lab=vss}
T {sense to vss} 740 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=MBOFF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l105 lab=itail}
C {lab_pin.sym} 1080 1100 0 0 {name=l106 lab=enable_n}
C {lab_pin.sym} 1120 1130 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1120 1100 0 1 {name=l108 lab=vss}
T {mirrors off} 1040 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=MDOFF w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l109 lab=detect}
C {lab_pin.sym} 1380 1100 0 0 {name=l110 lab=enable_n}
C {lab_pin.sym} 1420 1130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1420 1100 0 1 {name=l112 lab=vss}
T {rescue off} 1340 1150 0 0 0.2 0.2 {}
C {capa.sym} 200 1350 0 0 {name=CW1 value=40f}
C {lab_pin.sym} 200 1320 0 1 {name=l113 lab=servo_gate}
C {lab_pin.sym} 200 1380 0 1 {name=l114 lab=vss}
C {capa.sym} 320 1350 0 0 {name=CW2 value=20f}
C {lab_pin.sym} 320 1320 0 1 {name=l115 lab=servo_source}
C {lab_pin.sym} 320 1380 0 1 {name=l116 lab=vss}
C {capa.sym} 440 1350 0 0 {name=CW3 value=10f}
C {lab_pin.sym} 440 1320 0 1 {name=l117 lab=tail}
C {lab_pin.sym} 440 1380 0 1 {name=l118 lab=vss}
C {capa.sym} 560 1350 0 0 {name=CW4 value=10f}
C {lab_pin.sym} 560 1320 0 1 {name=l119 lab=sense_shift}
C {lab_pin.sym} 560 1380 0 1 {name=l120 lab=vss}
C {capa.sym} 680 1350 0 0 {name=CW5 value=10f}
C {lab_pin.sym} 680 1320 0 1 {name=l121 lab=vref_shift}
C {lab_pin.sym} 680 1380 0 1 {name=l122 lab=vss}
C {capa.sym} 800 1350 0 0 {name=CW6 value=10f}
C {lab_pin.sym} 800 1320 0 1 {name=l123 lab=mirror}
C {lab_pin.sym} 800 1380 0 1 {name=l124 lab=vss}
C {capa.sym} 920 1350 0 0 {name=CW7 value=20f}
C {lab_pin.sym} 920 1320 0 1 {name=l125 lab=itail}
C {lab_pin.sym} 920 1380 0 1 {name=l126 lab=vss}
C {capa.sym} 1040 1350 0 0 {name=CW8 value=10f}
C {lab_pin.sym} 1040 1320 0 1 {name=l127 lab=acquire_tail}
C {lab_pin.sym} 1040 1380 0 1 {name=l128 lab=vss}
C {capa.sym} 1160 1350 0 0 {name=CW9 value=5f}
C {lab_pin.sym} 1160 1320 0 1 {name=l129 lab=detect}
C {lab_pin.sym} 1160 1380 0 1 {name=l130 lab=vss}
C {capa.sym} 1280 1350 0 0 {name=CW10 value=10f}
C {lab_pin.sym} 1280 1320 0 1 {name=l131 lab=rescue_sink}
C {lab_pin.sym} 1280 1380 0 1 {name=l132 lab=vss}
C {capa.sym} 1400 1350 0 0 {name=CW11 value=5f}
C {lab_pin.sym} 1400 1320 0 1 {name=l133 lab=pullup_bias}
C {lab_pin.sym} 1400 1380 0 1 {name=l134 lab=vss}
C {capa.sym} 1520 1350 0 0 {name=CW12 value=10f}
C {lab_pin.sym} 1520 1320 0 1 {name=l135 lab=enable_n}
C {lab_pin.sym} 1520 1380 0 1 {name=l136 lab=vss}
T {wire loads} 200 1400 0 0 0.2 0.2 {}
T {Written by xschem/dc_servo_sch.py from its device table; edit the script, not this file} -400 -480 0 0 0.2 0.2 {}
