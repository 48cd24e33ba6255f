Gotsam hold settling with the switched modulator load

.include ../circuit/gotsam.sp
.include modulator_load.sp
.include sources.sp
.include settling_phases.sp

.param rate=0
vhalf half 0 {rate*vdd}
.include settling_core.sp

.end
