* Transimpedance core: FVF current-sensing cell and scaled cascode mirror
* The drawn core; fb is Rf's far end and meets mic one level up.

.subckt tia_core vdd vss mic fb out y vb_fvf nbias pbias vcasn vcasp
xfvf vdd vss mic y vb_fvf nbias fvf_sense
xamp vdd vss y mic fb out nbias pbias vcasn vcasp current_amp
.ends tia_core
