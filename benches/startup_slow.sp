* Preamplifier start-up on a slow supply: vdd ramps from 0 in 50 ms, en follows through 10 kOhm
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
.param imic=10u

vdd vdd 0 dc {vdd} pwl(0 0 50m {vdd})
ren vdd en 10k
cen en 0 1p
xdut vdd 0 en mic out preamp
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 0

* trtol 1 (ngspice's default is 7): with the looser truncation check the step ran into the
* logic edges where acquire or en switches, and Newton failed there ('timestep too small').
* chgtol 1e-16 (the timer's fF nodes carry less than the default 1e-14 C) and itl4 100 were
* added for failing cases of the same kind. A 0.1 pS rshunt also passed those edges but left
* the operating point at slow, 15 uA without a solution.
.options method=gear reltol=1e-4 cshunt=1e-15 itl4=100 chgtol=1e-16 trtol=1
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
* proportional tail of the servo, its input pair's drain currents
let tail_op = @n.xdut.xservo.xmis.nsg13_lv_nmos[ids] + @n.xdut.xservo.xmir.nsg13_lv_nmos[ids]
option reltol=1e-4
save v(out) v(mic) v(xdut.vref) v(xdut.acquire) v(xdut.xbias.bypass) @n.xdut.xservo.xmis.nsg13_lv_nmos[ids] @n.xdut.xservo.xmir.nsg13_lv_nmos[ids]
* 175 ms past the end of the ramp, so that a tail release of up to 150 ms is followed by
* 20 ms. The step limit is 1 us until 60 ms, 10 ms past the ramp, and then ngspice's own
* step control, as in the 1 ms start-up deck. The timer runs during the ramp, and a switch
* at 35 ms, past its last latch, stalled at 36 ms while out was still slewing.
stop when time > 60m
tran 1u 225m 0 uic
delete all
set nostepsizelimit
resume
let out = v(out)
let mic = v(mic)
let vref = v(xdut.vref)
let tail = @n.xdut.xservo.xmis.nsg13_lv_nmos[ids] + @n.xdut.xservo.xmir.nsg13_lv_nmos[ids]
let acquire = v(xdut.acquire)
let bypass = v(xdut.xbias.bypass)
let out_op = 0*out + op1.out_op
let tail_op = 0*out + op1.tail_op
let fine_end = 0*out + 60m
let origin = 0*out + 50m
let tstop = 0*out + 225m
wrdata startup_slow.txt out mic vref tail out_op tail_op origin fine_end tstop acquire bypass
.endc
.end
