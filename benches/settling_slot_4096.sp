Gotsam hold settling over one full slot of the 4096 Hz frame

.include ../circuit/gotsam.sp
.include modulator_load.sp
.include sources.sp
.include ../build/slot_4096_phases.sp

.param rate=0
vhalf half 0 {rate*vdd}
.include settling_core.sp

.end
