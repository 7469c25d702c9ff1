* Transimpedance core: FVF current-sensing cell and scaled cascode mirror
* The drawn core (layout/tia_core.tcl). Two nets leave it in two pins that meet one level up,
* so that a bench can break a loop there: fb (Rf's far end) meets mic, and y_gate (the mirror
* gates and Cc) meets y (the FVF cell's output, where the servo acts).

.subckt tia_core vdd vss mic fb out y y_gate vb_fvf nbias pbias vcasn vcasp
xfvf vdd vss mic y vb_fvf nbias fvf_sense
xamp vdd vss y_gate mic fb out nbias pbias vcasn vcasp current_amp
.ends tia_core
