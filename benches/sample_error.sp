Gotsam sampled-value error of each channel

.include ../circuit/gotsam.sp
.include modulator_load.sp
.include sources.sp
.include sample_error_phases.sp

.param rate=0

* SUPPLY, REFERENCE AND RATE
vvdd vdd 0 {vdd}
xiref vdd iref gotsam_iref_source
vhalf half 0 {rate*vdd}
vcm vcm 0 0.9

* INPUTS: +FULL SCALE, ZERO, -FULL SCALE
vsp0 sp0 0 1.2
vsn0 sn0 0 0.6
vsp1 sp1 0 0.9
vsn1 sn1 0 0.9
vsp2 sp2 0 0.6
vsn2 sn2 0 1.2
rsp0 sp0 inp0 1k
rsn0 sn0 inn0 1k
rsp1 sp1 inp1 1k
rsn1 sn1 inn1 1k
rsp2 sp2 inp2 1k
rsn2 sn2 inn2 1k

* CORE AND LOAD
* The modulator is not clocked, so each channel is read static at the end of its slot.
xdut vdd 0 inp0 inn0 inp1 inn1 inp2 inn2 vmp vmn iref
+ sample feedback hold sel0 sel1 sel2 active0 active1 active2 refresh transfer half gotsam
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
xload vdd 0 vmp vmn vcm phi1 phi2 gotsam_modulator_load

* KLU is about a quarter faster here; it is left out of the .ac benches, where it loses the operating point.
.options klu
.tran 0.5n {phases_end} 0 2n

* window ends, read back in .control
vend0 end0 0 {slot_end_0_0}
vend1 end1 0 {slot_end_0_1}
vend2 end2 0 {slot_end_0_2}

.control
save xdut.outp0 xdut.outn0 xdut.outp1 xdut.outn1 xdut.outp2 xdut.outn2 sp0 sn0 sp1 sn1 sp2 sn2 end0 end1 end2
run

* held output against the source over the last 200 ns of each channel's slot
foreach channel 0 1 2
  let stop = v(end$channel)[0]
  let start = stop - 200e-9
  let output = v(xdut.outp$channel) - v(xdut.outn$channel)
  let input = v(sp$channel) - v(sn$channel)
  meas tran held avg output from=$&start to=$&stop
  meas tran source avg input from=$&start to=$&stop
  let error = abs(held - source) * 1e3
  echo "error_mv = $&error"
end
* In batch mode ngspice runs the analysis again after .control, so stop here.
quit
.endc

.end
