* Preamplifier restart: powered up from 0 in 1 ms, en low for 2 ms from 60 ms, settling from the rising edge
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
.param imic=10u

vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
* 0.1 ms edges on en: with 10 us edges the transient stalled at the rising edge at 15 uA
venable enable 0 dc {vdd} pwl(0 0 1m {vdd} 60m {vdd} 60.1m 0 62m 0 62.1m {vdd})
ren enable en 10k
cen en 0 1p
xdut vdd 0 en mic out preamp
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 0

.options method=gear reltol=1e-4 cshunt=1e-15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* working point with vdd at its final value, the reference for settling. The transient
* fallback is off, so that an operating point that fails at DC ends the run. Newton does
* not settle at reltol 1e-4 at the slow corner, and at 15 uA there only source stepping
* after spice3 gmin stepping converges, hence reltol 1e-3 and gminsteps=100 for the op.
optran 1 1 1 0 0 0
option reltol=1e-3
option gminsteps=100
op
let out_op = v(out)
option reltol=1e-4
save v(out) v(mic) v(xdut.acquire) v(xdut.xbias.bypass) i(vdd)
* the run starts from power-up, since the transient's own operating point at reltol
* 1e-4 does not converge at DC
tran 1u 122m 0 1u uic
let out = v(out)
let mic = v(mic)
let acquire = v(xdut.acquire)
let bypass = v(xdut.xbias.bypass)
let out_op = 0*out + op1.out_op
let origin = 0*out + 62m
let supply = -i(vdd)
let tstop = 0*out + 122m
wrdata restart.txt out mic out_op origin tstop acquire bypass supply
.endc
.end
