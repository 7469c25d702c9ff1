* Drawn core alone: small-signal transimpedance at 1 kHz of the extracted tia_core, fed by the
* bias generator and the DC servo as schematics, loaded by the microphone model and 5 pF
.include benches/electret_mic.sp
.include spice/tia_core.sp
* the blocks round the core, as schematics (make netlists)
.include build/netlist/bias_gen.spice
.include build/netlist/dc_servo.spice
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
iinject mic 0 dc 0 ac 1

* reltol 1e-3: at 1e-4 Newton did not settle on the operating point at the slow corner
.options method=gear reltol=1e-3 cshunt=1e-15
.control
set num_threads=1
* ngspice falls back to a transient for a failed operating point unless told not to, and
* that state is not the DC solution, so a failed operating point ends the run
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save out
ac dec 40 100 10k
let out = v(out)
wrdata core_ac.txt out
.endc
.end
