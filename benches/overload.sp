* Preamplifier overload: a 10 uA peak burst at mic (1: 1 kHz for 10 ms, 2: 50 Hz for three cycles) and the recovery after it
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
* Newton starts from the nominal operating point at the same supply (tools/nodeset.py)
.include benches/nodeset_preamp.inc
.param imic=10u
.param burst=1

* burst
.param burst_peak=10u
.param burst_freq={burst == 1 ? 1k : 50}
.param burst_cycles={burst == 1 ? 10 : 3}
.param burst_start=3m
.param burst_end={burst_start + burst_cycles / burst_freq}

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 10k
xdut vdd 0 en mic out preamp
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 0
* A whole number of cycles from a zero crossing, so the burst switches in and out at zero
bburst mic 0 i = (time >= burst_start && time <= burst_end) ? burst_peak * sin(2 * pi * burst_freq * (time - burst_start)) : 0

* run length and step limit for the control section
.csparam burst_case={burst}
.csparam start_time={burst_start}
.csparam end_time={burst_end}
.csparam run_end={burst_end + 100m}
.csparam step_limit={burst == 1 ? 2u : 10u}

* reltol 1e-4: at 1e-3 the 1 kHz burst stopped with 'timestep too small' in its first cycle
* (typical, 15 uA). Newton reaches the operating point at 1e-4 from the nodesets, as in restart.sp.
.options method=gear reltol=1e-4 cshunt=1e-15
.control
set num_threads=1
* ngspice falls back to a transient for a failed operating point unless told not to, and
* that state is not the DC solution, so a failed operating point ends the run
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
if burst_case < 1 or burst_case > 2
  echo "overload.sp: burst must be 1 or 2"
  quit 1
end
save v(out) v(mic) v(xdut.vb_fvf)

* A step limit through the burst of 2 us at 1 kHz, and of 10 us at 50 Hz. As out leaves its
* upper clip it can ring at about 20 kHz for a millisecond or two (seen at the slow corner),
* and with longer steps the runs stopped there with 'timestep too small'. After the burst
* ngspice takes its own steps for the slow recovery.
let fine_end = end_time + 1m
stop when time > $&fine_end
tran $&step_limit $&run_end
delete all
set nostepsizelimit
resume

let out = v(out)
let mic = v(mic)
let vb_fvf = v(xdut.vb_fvf)
let burst_start = 0*out + start_time
let burst_end = 0*out + end_time
let tstop = 0*out + run_end
wrdata overload.txt out mic vb_fvf burst_start burst_end tstop
.endc
.end
