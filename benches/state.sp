* Preamplifier operating point at 10 uA, the start for the other decks' nodesets
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
* no nodesets here: this deck writes them, so it must solve from zero
.param imic=10u

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 10k
xdut vdd 0 en mic out preamp
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 0

.options method=gear reltol=1e-3 cshunt=1e-15
.control
set num_threads=1
optran 1 1 1 0 0 0
op
write state.raw
let out_op = v(out)
print out_op
.endc
.end
