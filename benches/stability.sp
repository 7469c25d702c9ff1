* Preamplifier loop stability: double-injection probes at fb, y and sense, one at a time
* The blocks are wired here so that each probe can break its loop at a block pin: the core's
* fb and mic pins, its y and y_gate pins, and the servo's sense input.
.include benches/electret_mic.sp
.include benches/nodeset_blocks.inc
.param imic=10u

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 10k
xbias vdd 0 en nbias pbias vcasn vcasp vb_fvf vref itail acquire bias_gen
xcore vdd 0 mic fb out y_fvf y_amp vb_fvf nbias pbias vcasn vcasp tia_core
xservo vdd 0 sense vref mic itail acquire en y_fvf dc_servo
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 0

* probes: series source from the driving side, shunt source into the driven side
vprobe_fb fb mic dc 0 ac 0
iprobe_fb 0 mic dc 0 ac 0
vprobe_y y_fvf y_amp dc 0 ac 0
iprobe_y 0 y_amp dc 0 ac 0
vprobe_sense out sense dc 0 ac 0
iprobe_sense 0 sense dc 0 ac 0

* reltol 1e-3: at 1e-4 Newton did not settle on the operating point at the slow corner
.options method=gear reltol=1e-3 cshunt=1e-15
.control
set num_threads=1
* ngspice falls back to a transient for a failed operating point unless told not to, and
* that state is not the DC solution, so a failed operating point ends the run
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save mic y_amp sense vprobe_fb#branch vprobe_y#branch vprobe_sense#branch

* fb: transimpedance loop through Rf
alter @vprobe_fb[acmag]=1
ac dec 20 0.1 100meg
let v1 = v(mic)
alter @vprobe_fb[acmag]=0
alter @iprobe_fb[acmag]=1
ac dec 20 0.1 100meg
let i2 = i(vprobe_fb)
let v1 = ac1.v1
wrdata loop_fb.txt v1 i2
alter @iprobe_fb[acmag]=0

* y: gate line of M2 and M3, both gates driven
alter @vprobe_y[acmag]=1
ac dec 20 0.1 100meg
let v1 = v(y_amp)
alter @vprobe_y[acmag]=0
alter @iprobe_y[acmag]=1
ac dec 20 0.1 100meg
let i2 = i(vprobe_y)
let v1 = ac3.v1
wrdata loop_y.txt v1 i2
alter @iprobe_y[acmag]=0

* sense: servo loop
alter @vprobe_sense[acmag]=1
ac dec 20 0.1 100meg
let v1 = v(sense)
alter @vprobe_sense[acmag]=0
alter @iprobe_sense[acmag]=1
ac dec 20 0.1 100meg
let i2 = i(vprobe_sense)
let v1 = ac5.v1
wrdata loop_sense.txt v1 i2
.endc
.end
