.include spice/preamp.sp
.end
