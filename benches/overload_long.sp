* Preamplifier under long low-frequency overload at mic (3: 20 Hz at 10 uA peak for 0.5 s, 4: 1 s of noise below 50 Hz at 7 uA rms) and the recovery after it
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
* Newton starts from the nominal operating point at the same supply (tools/nodeset.py)
.include benches/nodeset_preamp.inc
* noise_current(t), written with a fixed seed by tools/overload_long.py
.include build/overload_long/noise_burst.inc
.param imic=10u
.param burst=3

* burst
.param burst_peak=10u
.param burst_freq=20
.param burst_start=3m
.param burst_end={burst_start + (burst == 3 ? 10 / burst_freq : noise_length)}
.param run_end={burst_end + 150m}
* the case is picked here because ngspice misreads == on a B source's line
.param sine_peak={burst == 3 ? burst_peak : 0}
.param noise_gain={burst == 4 ? 1 : 0}

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 10k
xdut vdd 0 en mic out preamp
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 0
* the sine switches in and out at zero crossings, and the noise is tapered to zero at both ends
bsine mic 0 i = (time >= burst_start && time <= burst_end) ? sine_peak * sin(2 * pi * burst_freq * (time - burst_start)) : 0
bnoise mic 0 i = noise_gain * noise_current(time - burst_start)

.csparam burst_case={burst}
.csparam start_time={burst_start}
.csparam end_time={burst_end}
.csparam stop_time={run_end}

* reltol 1e-4 as in overload.sp. With the default trtol of 7 the noise burst stopped with
* 'timestep too small' near its end at fast, 5 uA, where trtol=3 goes through at the same cost.
.options method=gear reltol=1e-4 trtol=3 cshunt=1e-15
.control
set num_threads=1
* ngspice falls back to a transient for a failed operating point unless told not to, and
* that state is not the DC solution, so a failed operating point ends the run
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
if burst_case < 3 or burst_case > 4
  echo "overload_long.sp: burst must be 3 or 4"
  quit 1
end
save v(out) v(mic) v(xdut.vb_fvf)

* 10 us steps, as in overload.sp at 50 Hz, for the ringing as out leaves its upper clip
tran 10u $&stop_time 0 10u

let out = v(out)
let mic = v(mic)
let vb_fvf = v(xdut.vb_fvf)
let burst_start = 0*out + start_time
let burst_end = 0*out + end_time
let tstop = 0*out + stop_time
wrdata overload_long.txt out mic vb_fvf burst_start burst_end tstop
.endc
.end
