Gotsam sampled-value error of one channel alone, with its real loads

.include ../circuit/gotsam_channel.sp
.include ../circuit/gotsam_bias.sp
.include ../circuit/gotsam_bias_output.sp
.include ../circuit/gotsam_mux_input.sp
.include modulator_load.sp
.include sources.sp
.include channel_phases.sp

.param rate=0

* SUPPLY, REFERENCE AND RATE
vvdd vdd 0 {vdd}
xiref vdd iref gotsam_iref_source
vhalf half 0 {rate*vdd}
vcm vcm 0 0.9

* INPUT LEVELS, ONE A FRAME
* +full scale, zero and -full scale are sampled in turn. Each level changes as the previous
* slot ends, at the start of its sample window.
.param level1=0.6 level2=0 level3=-0.6
.param change2={slot_end_0_0 + 50n} change3={slot_end_1_0 + 50n}
vsp sp 0 pwl(0 {0.9 + level1/2} {change2} {0.9 + level1/2} {change2 + 100n} {0.9 + level2/2}
+ {change3} {0.9 + level2/2} {change3 + 100n} {0.9 + level3/2})
vsn sn 0 pwl(0 {0.9 - level1/2} {change2} {0.9 - level1/2} {change2 + 100n} {0.9 - level2/2}
+ {change3} {0.9 - level2/2} {change3 + 100n} {0.9 - level3/2})
rsp sp inp 1k
rsn sn inn 1k

.include channel_core.sp

* KLU is about a quarter faster here; it is left out of the .ac benches, where it loses the operating point.
.options klu
.tran 0.5n {phases_end} 0 2n

* window ends, read back in .control
vend1 end1 0 {slot_end_0_0}
vend2 end2 0 {slot_end_1_0}
vend3 end3 0 {slot_end_2_0}

.control
save outp outn sp sn end1 end2 end3
run

* held output against the source over the last 200 ns of slot 0 in each frame
let output = v(outp) - v(outn)
let input = v(sp) - v(sn)
foreach frame 1 2 3
  let stop = v(end$frame)[0]
  let start = stop - 200e-9
  meas tran held avg output from=$&start to=$&stop
  meas tran source avg input from=$&start to=$&stop
  let error = abs(held - source) * 1e3
  echo "error_mv = $&error"
end
* In batch mode ngspice runs the analysis again after .control, so stop here.
quit
.endc

.end
