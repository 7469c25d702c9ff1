* Preamplifier supply rejection: capsule to out against vdd to out, 100 Hz to 10 kHz
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
* Newton starts from the nominal operating point at the same supply (tools/nodeset.py)
.include benches/nodeset_preamp.inc
.param imic=10u

vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 1
ven enable 0 {vdd}
ren enable en 10k
xdut vdd 0 en mic out preamp
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 dc 0 ac 1

* reltol 1e-3: at 1e-4 Newton did not settle on the operating point at the slow corner
.options method=gear reltol=1e-3 cshunt=1e-15
.control
set num_threads=1
* ngspice falls back to a transient for a failed operating point unless told not to, and
* that state is not the DC solution, so a failed operating point ends the run
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save out
ac dec 20 100 10k
let out = v(out)
wrdata psrr_signal.txt out
alter @vacoustic[acmag]=0
alter @vsupply[acmag]=1
ac dec 20 100 10k
let out = v(out)
wrdata psrr_supply.txt out
.endc
.end
