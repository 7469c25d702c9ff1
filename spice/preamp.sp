* Current-sensing electret-microphone preamplifier, top level

.subckt preamp vdd vss en mic out
xbias vdd vss en nbias pbias vcasn vcasp vb_fvf vref itail acquire bias_gen
xcore vdd vss mic mic out y y vb_fvf nbias pbias vcasn vcasp tia_core
xservo vdd vss out vref mic itail acquire en y dc_servo
.ends preamp
