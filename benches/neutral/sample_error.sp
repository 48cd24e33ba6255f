Gotsam neutral sampled-value error of each channel

.include ../../circuit/gotsam_neutral.sp
.include ../modulator_load.sp
.include ../sources.sp
.include sample_error_phases.sp

.param rate=0

* SUPPLY, REFERENCE AND RATE
vvdd vdd 0 {vdd}
xiref vdd iref gotsam_iref_source
vhalf half 0 {rate*vdd}
vcm vcm 0 0.9

* INPUTS: +FULL SCALE, ZERO, -FULL SCALE, AND +HALF SCALE ON CHANNEL 3
* Channel 3 takes +0.3 V, a level that none of the phase channels samples here.
vsp0 sp0 0 1.2
vsn0 sn0 0 0.6
vsp1 sp1 0 0.9
vsn1 sn1 0 0.9
vsp2 sp2 0 0.6
vsn2 sn2 0 1.2
vsp3 sp3 0 1.05
vsn3 sn3 0 0.75
rsp0 sp0 inp0 1k
rsn0 sn0 inn0 1k
rsp1 sp1 inp1 1k
rsn1 sn1 inn1 1k
rsp2 sp2 inp2 1k
rsn2 sn2 inn2 1k
rsp3 sp3 inp3 1k
rsn3 sn3 inn3 1k

* CORE AND LOAD
* The modulator is not clocked, so each channel is read static at the end of its slot.
xdut vdd 0 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 vmp vmn iref
+ sample feedback hold sel0 sel1 sel2 sel3 active0 active1 active2 active3 refresh transfer half gotsam_neutral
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
vend3 end3 0 {slot_end_0_3}

.control
save xdut.outp0 xdut.outn0 xdut.outp1 xdut.outn1 xdut.outp2 xdut.outn2 xdut.outp3 xdut.outn3
+ sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 end0 end1 end2 end3
run

* held output against the source over the last 200 ns of each channel's slot
foreach channel 0 1 2 3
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
