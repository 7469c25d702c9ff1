* Model bench case: a deck cut short before its end line
.include spice/preamp.sp
vdd vdd 0 {vdd}
