* Model parameters: servo transfer, core response and output window, servo held
* The servo's sense input reaches out through 1 GH and is driven through 1 F, so the servo loop
* is closed at DC, as in preamp, and open above a few uHz. vservo reads the servo's current.
.include benches/electret_mic.sp
.include benches/nodeset_blocks.inc
.param imic=10u

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 10k
xbias vdd 0 en nbias pbias vcasn vcasp vb_fvf vref itail acquire bias_gen
xcore vdd 0 mic mic out y_fvf y_fvf vb_fvf nbias pbias vcasn vcasp tia_core
xservo vdd 0 sense vref servo_out itail acquire en y_fvf dc_servo
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 0

* servo break and current probe
vservo servo_out mic dc 0
lbreak out sense 1g
cbreak sense drive 1
vdrive drive 0 dc 0 ac 0

* signal: ac current, and slow ramps for the output window
iinject mic 0 dc 0 ac 0
iramp mic 0 dc 0 pwl(0 0 1 0)

* reltol 1e-3: at 1e-4 Newton did not settle on the operating point at the slow corner
.options method=gear reltol=1e-3 cshunt=1e-15
.control
set num_threads=1
* ngspice falls back to a transient for a failed operating point unless told not to, and
* that state is not the DC solution, so a failed operating point ends the run
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* operating point
op
let mic = v(mic)
let out = v(out)
let y = v(y_fvf)
let vref = v(vref)
let servo = i(vservo)
wrdata servo_op.txt mic out y vref servo

* servo transfer: sense driven, gate voltage and current into mic
alter @vdrive[acmag]=1
ac dec 10 1 100
let sense = v(sense)
let gate = v(xservo.servo_gate)
let current = i(vservo)
wrdata servo_ac.txt sense gate current
alter @vdrive[acmag]=0

* core transimpedance with the servo held
alter @iinject[acmag]=1
ac dec 20 100 10meg
let out = v(out)
wrdata core_ac.txt out
alter @iinject[acmag]=0

* output window: one ramp each way from the operating point, since a swing that collapses mic
* kicks the JFET's gate and the held servo can not bring the core back
save v(out)
alter @iramp[pwl] = [ 0 0 0.5m 0 2.5m 12u ]
tran 2u 2.5m 0 2u
let out = v(out)
let tstop = 0*out + 2.5m
wrdata core_ceiling.txt out tstop
alter @iramp[pwl] = [ 0 0 0.5m 0 2.5m -12u ]
tran 2u 2.5m 0 2u
let out = v(out)
let tstop = 0*out + 2.5m
wrdata core_floor.txt out tstop
.endc
.end
