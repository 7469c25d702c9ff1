* Model parameters: feedback resistor and mirror ratio of the drawn core at DC
* Every pin of the core is held at the servo deck's operating point, so Rf carries
* (out - fb) / Rf. A small step on the mirror gates moves M2's current into mic and M3's into
* out; it is an ac source at 1 mHz, because DC sweeps of the held core did not converge.
.include benches/nodeset_blocks.inc
.param mic_op=0.65 out_op=0.6 y_op=0.4

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 10k
xbias vdd 0 en nbias pbias vcasn vcasp vb_fvf vref itail acquire bias_gen
xcore vdd 0 mic fb out y_fvf gate vb_fvf nbias pbias vcasn vcasp tia_core

* pins held
vmic mic 0 {mic_op}
vfb fb 0 {mic_op}
vout out 0 {out_op}
vy y_fvf 0 {y_op}
vgate gate 0 dc {y_op} ac 0

* abstol 0.1 nA: the held pins' sources carry differences of uA device currents, which Newton
* could not settle to the default 1 pA; Rf's current of about 0.5 uA is read to 0.02 %
.options method=gear reltol=1e-3 abstol=1e-10 cshunt=1e-15
.control
set num_threads=1
* ngspice falls back to a transient for a failed operating point unless told not to, and
* that state is not the DC solution, so a failed operating point ends the run
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

op
let feedback_current = i(vfb)
let feedback_drop = v(out) - v(fb)
wrdata core_feedback.txt feedback_current feedback_drop

* a second operating point after an alter did not converge, so the gate step comes last
alter @vgate[acmag]=1
ac lin 1 1m 1m
let mic_current = i(vmic)
let out_current = i(vout)
wrdata core_gate.txt mic_current out_current
.endc
.end
