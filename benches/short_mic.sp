* Preamplifier with mic shorted to ground through 1 Ohm for 60 ms: supply current, then settling after the release
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
* Newton starts from the nominal operating point at the same supply (tools/nodeset.py)
.include benches/nodeset_preamp.inc
.param imic=10u

* short
.param short_start=3m
.param short_end=63m
.param short_edge=100u
.param run_end={short_end + short_edge + 40m}

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 10k
xdut vdd 0 en mic out preamp
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 0

* Bench switch, outside the preamplifier. Its conductance moves log-linearly from 1 pS to 1 S
* across each 100 us edge of the drive. An S switch jumps between its two resistances, and
* with one the run stopped with 'timestep too small' as the short began.
vshort short 0 dc 0 pwl(0 0 {short_start} 0 {short_start + short_edge} 1 {short_end} 1 {short_end + short_edge} 0)
bshort mic 0 i = v(mic) * pow(10, 12 * v(short) - 12)

.csparam start_time={short_start}
.csparam end_time={short_end}
.csparam release_time={short_end + short_edge}
.csparam stop_time={run_end}

* reltol 1e-4, as in overload.sp: at 1e-3 the run stopped with 'timestep too small' as the short began
.options method=gear reltol=1e-4 cshunt=1e-15
.control
set num_threads=1
* ngspice falls back to a transient for a failed operating point unless told not to, and
* that state is not the DC solution, so a failed operating point ends the run
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(out) v(mic) i(vdd)

* the step limit resolves the 100 us edges of the switch
tran 10u $&stop_time 0 20u

let out = v(out)
let mic = v(mic)
let supply = -i(vdd)
let short_start = 0*out + start_time
let short_end = 0*out + end_time
let release = 0*out + release_time
let tstop = 0*out + stop_time
wrdata short_mic.txt out mic supply short_start short_end release tstop
.endc
.end
