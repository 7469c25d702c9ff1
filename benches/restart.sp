* Preamplifier restart: from the operating point, en low for 2 ms from 1 ms, supply held,
* settling from the rising edge
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
* Newton starts both operating points (the reference and the transient's own) from the
* nominal state at the same supply (tools/nodeset.py): from zero neither solved at slow,
* 5 uA on the extracted core. Power-up itself is the startup benches' part.
.include benches/nodeset_preamp.inc
.param imic=10u

vdd vdd 0 dc {vdd}
* 0.1 ms edges on en: with 10 us edges the transient stalled at the rising edge at 15 uA
venable enable 0 dc {vdd} pwl(0 {vdd} 1m {vdd} 1.1m 0 3m 0 3.1m {vdd})
ren enable en 10k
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
* working point, the reference for settling, solved as in the startup decks (reltol 1e-3,
* gminsteps=100). The transient fallback is off, so that an operating point that fails at
* DC ends the run.
optran 1 1 1 0 0 0
option reltol=1e-3
option gminsteps=100
op
let out_op = v(out)
* proportional tail of the servo, its input pair's drain currents
let tail_op = @n.xdut.xservo.xmis.nsg13_lv_nmos[ids] + @n.xdut.xservo.xmir.nsg13_lv_nmos[ids]
option reltol=1e-4
save v(out) v(mic) v(xdut.vref) v(xdut.acquire) v(xdut.xbias.bypass) i(vdd) @n.xdut.xservo.xmis.nsg13_lv_nmos[ids] @n.xdut.xservo.xmir.nsg13_lv_nmos[ids]
* from the transient's own operating point at reltol 1e-4, 175 ms past the rising edge, so
* that a tail release of up to 150 ms is followed by 20 ms. The step limit is 1 us until
* 15 ms, past the timer's last latch at every corner, and then ngspice's own step control,
* as in the start-up decks.
stop when time > 15m
tran 1u 178m 0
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
let fine_end = 0*out + 15m
let origin = 0*out + 3m
let supply = -i(vdd)
let tstop = 0*out + 178m
wrdata restart.txt out mic vref tail out_op tail_op origin fine_end tstop acquire bypass supply
.endc
.end
