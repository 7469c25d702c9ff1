* Preamplifier at idle: supply power less the JFET current, mic and output levels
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
vacoustic acoustic 0 0

* reltol 1e-3: at 1e-4 Newton did not settle on the operating point at the slow corner
.options method=gear reltol=1e-3 cshunt=1e-15
.control
set num_threads=1
* ngspice falls back to a transient for a failed operating point unless told not to, and
* that state is not the DC solution, so a failed operating point ends the run
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(out) v(mic) v(vdd) i(vdd) v(xdut.vref) @b.xmic.bjfet[i]
* drain voltages of the mirror and load units, as the extracted core names its nets
save v(xdut.xcore.xamp_n2) v(xdut.xcore.xamp_n3) v(xdut.xcore.xamp_np)
tran 10u 2m 0 10u
let vds_m2 = v(xdut.xcore.xamp_n2)
let vds_m3 = v(xdut.xcore.xamp_n3)
let vds_load = v(vdd) - v(xdut.xcore.xamp_np)
let out = v(out)
let mic = v(mic)
let vdd = v(vdd)
let supply = -i(vdd)
let vref = v(xdut.vref)
let jfet = @b.xmic.bjfet[i]
let tstop = 0*out + 2m
wrdata idle.txt supply jfet vdd mic out vref tstop vds_m2 vds_m3 vds_load
.endc
.end
