* Model bench case: a deck that includes a configured cell and a level above it
.include spice/tia_core.sp
.include spice/preamp.sp
.param imic=10u
vdd vdd 0 {vdd}
.end
