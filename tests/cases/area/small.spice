* Devices of known footprint for tests/test_area.py
.subckt unit a b vss
XM1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1 m=3
.ends

.subckt small vdd vss a b
*.PININFO vdd:B vss:B a:B b:B
XM2 a b vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 m=2
XR1 a b vss rppd w=1u l=10u m=1 b=0
XR2 a b vss rhigh w=0.5e-6 l=20e-6
+ m=2 b=2
XC1 a vss cap_cmim w=10u l=20u m=2
Xu1 a b vss unit
Xu2 b a vss unit
CW1 a vss 10f m=1
.ends small
