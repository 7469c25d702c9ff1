* Preamplifier operating point at 10 uA, the start for the other decks' nodesets
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
* Newton starts from the end of the power-up bench at the same corner (tools/nodeset.py)
.include build/sim/nodeset_seed.inc
.param imic=10u

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 10k
xdut vdd 0 en mic out preamp
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 0

* continuation: a conductance from the integrating node to hold_target, stepped from 100 nS to zero
* in a DC sweep, each point starting from the one before. From zero, gmin stepping does not
* solve every corner, where the integral OTA's outputs carry 0.1 nA, less than the stepping's
* gmin. The last point, at zero conductance, is the circuit's own operating point. Where a
* sweep does not converge, tools/nodeset.py tries another target.
.param hold_target=0.5
vhold_gain hold_gain 0 0
bhold xdut.xservo.integrator 0 i = v(hold_gain) * (v(xdut.xservo.integrator) - {hold_target})

.options method=gear reltol=1e-3 cshunt=1e-15
.control
set num_threads=1
optran 1 1 1 0 0 0
dc vhold_gain 100n 0 -2n
write state.raw
let last = length(v(out)) - 1
let out_op = v(out)[last]
let hold_end = v(hold_gain)[last]
print out_op hold_end
.endc
.end
