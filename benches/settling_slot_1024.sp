Gotsam hold settling over one full slot of the 1024 Hz frame

.include ../circuit/gotsam.sp
.include modulator_load.sp
.include sources.sp
.include ../build/slot_1024_phases.sp

.param rate=1
vhalf half 0 {rate*vdd}
.include settling_core.sp

.end
