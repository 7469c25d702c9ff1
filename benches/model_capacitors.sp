* Model parameters: the servo's integrating capacitors at the corner, as its netlist draws them
* capacitors.inc holds copies of the netlist's CI and CINT lines, each with its second node at 0
vgate servo_gate 0 dc 0 ac 1
vintegrator integrator 0 dc 0 ac 1
.include capacitors.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
let gate = i(vgate)
let integrator = i(vintegrator)
wrdata capacitors.txt gate integrator
.endc
.end
