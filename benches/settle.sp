* Preamplifier power-up state after 12 ms, the start for the stability bench's nodesets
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

.options method=gear reltol=1e-4 cshunt=1e-15
.control
set num_threads=1
* only the last 10 us are kept, so that the raw file holds the end state alone
tran 1u 12m 11.99m 1u uic
write settle.raw
let out_end = v(out)[length(v(out)) - 1]
print out_end
.endc
.end
