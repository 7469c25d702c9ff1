* Preamplifier function: 10 mV at 1 kHz on the capsule, transient from the operating point
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
* Newton starts from the nominal operating point at the same supply (tools/nodeset.py)
.include benches/nodeset_preamp.inc
.param imic=10u

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 10k
xdut vdd 0 en mic out preamp
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 dc 0 sin(0 10m 1k)

* reltol 1e-3: at 1e-4 Newton did not settle on the operating point at the slow corner
.options method=gear reltol=1e-3 cshunt=1e-15
.control
set num_threads=1
* ngspice falls back to a transient for a failed operating point unless told not to, and
* that state is not the DC solution, so a failed operating point ends the run
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(out) @b.xmic.bjfet[i]
tran 2u 12m 0 2u
let out = v(out)
let jfet = @b.xmic.bjfet[i]
let tstop = 0*out + 12m
wrdata function.txt out jfet tstop
.endc
.end
