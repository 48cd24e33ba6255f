Gotsam small step of one channel in hold, read as a phase margin

.include ../circuit/gotsam_channel.sp
.include ../circuit/gotsam_bias.sp
.include ../circuit/gotsam_mux.sp
.include modulator_load.sp
.include sources.sp
.include droop_phases.sp

.param rate=0

* SUPPLY, REFERENCE AND RATE
vvdd vdd 0 {vdd}
xiref vdd iref gotsam_iref_source
vhalf half 0 {rate*vdd}
vcm vcm 0 0.9

* ZERO INPUT, 1 KOHM SOURCES
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 1k
rsn sn inn 1k

.include channel_core.sp

* STEP INTO X
* In the endless hold, with the mux open, 10 fC lands on each X through 50 fF, opposite on
* the two sides, so the output settles 2 mV away and the loop stays linear.
.param kick={hold_start_1 + 2u}
vstep step 0 pwl(0 0 {kick} 0 {kick + 1n} 0.2)
estep stepn 0 step 0 -1
cstepp step xdut.xp 50f
cstepn stepn xdut.xn 50f

.options klu
.tran 0.05n {kick + 1.5u} 0 0.2n

vkick mark_kick 0 {kick}

.control
save outp outn mark_kick
run
let output = v(outp) - v(outn)
let kick = v(mark_kick)[0]
let before_start = kick - 100e-9
let final_start = kick + 1.2e-6
let final_stop = kick + 1.5e-6
meas tran before avg output from=$&before_start to=$&kick
meas tran final avg output from=$&final_start to=$&final_stop
meas tran highest max output from=$&kick to=$&final_stop
meas tran lowest min output from=$&kick to=$&final_stop

* The charge first lands on the output load through the hold capacitor, so the output jumps
* the wrong way and the loop then pulls it through its final value. The first two excursions
* from the final value are the spike and the swing past it, half a ring period apart.
let size_mv = (final - before) * 1e3
echo "step_mv = $&size_mv"
let spike = max(abs(highest - final), abs(lowest - final))
let swing = min(abs(highest - final), abs(lowest - final))
let ratio = swing / spike
let ratio_pct = ratio * 100
echo "swing_pct = $&ratio_pct"

* second-order reading: damping from the half-period ratio, then the phase margin of a loop
* with that damping
if ratio gt 1e-4
  let logarithm = ln(ratio)
  let damping = -logarithm / sqrt(pi^2 + logarithm^2)
  let margin = 180/pi * atan(2*damping / sqrt(sqrt(1 + 4*damping^4) - 2*damping^2))
  echo "step_phase_margin_deg = $&margin"
else
  echo "no swing past the final value: the step reads as a phase margin of 76 degrees or more"
end
quit
.endc

.end
