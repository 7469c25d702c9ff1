* Preamplifier power-up into acquire at 10 uA: the start of Newton for the state bench
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
.param imic=10u

vdd vdd 0 dc {vdd} pwl(0 0 1m {vdd})
ren vdd en 10k
cen en 0 1p
xdut vdd 0 en mic out preamp
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 0

* reltol, iteration limit and step limit as in the start-up decks
.options method=gear reltol=1e-4 cshunt=1e-15 itl4=100 chgtol=1e-16 trtol=1
.control
set num_threads=1
* 2.5 ms: bias, filters and servo have started, ahead of the filter bypass and acquire edges,
* where runs with other step limits stalled with 'timestep too small'
tran 0.1m 2.5m 0 1u uic
linearize
write power_up.raw
let out_end = v(out)[length(v(out)) - 1]
print out_end
.endc
.end
