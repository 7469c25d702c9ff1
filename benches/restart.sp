* Preamplifier restart: en low from 1 ms to 3 ms while powered, settling from the rising edge
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
.include benches/nodeset.inc
.param imic=10u

vdd vdd 0 {vdd}
venable enable 0 dc {vdd} pwl(0 {vdd} 1m {vdd} 1.01m 0 3m 0 3.01m {vdd})
ren enable en 10k
cen en 0 1p
xdut vdd 0 en mic out preamp
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 0

.options method=gear reltol=1e-4 cshunt=1e-15
.control
set num_threads=1
* a failed operating point falls back to a power-up transient long enough for the
* JFET gate (10 GOhm, 33 ms) to settle, in 1 us steps for the bias timer's latch
optran 1 1 1 1u 60m 0
set wr_singlescale
set wr_vecnames
* working point with vdd at its final value, the reference for settling
op
let out_op = v(out)
save v(out) v(mic) i(vdd)
tran 1u 25m 0 1u
let out = v(out)
let mic = v(mic)
let out_op = 0*out + op1.out_op
let origin = 0*out + 3m
let supply = -i(vdd)
let tstop = 0*out + 25m
wrdata restart.txt out mic out_op origin tstop supply
.endc
.end
