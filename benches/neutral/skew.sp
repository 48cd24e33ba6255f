Gotsam neutral sampling skew between the four channels, from the effective sample instant of each

.include ../../circuit/gotsam_neutral.sp
.include ../modulator_load.sp
.include ../sources.sp
.include skew_phases.sp

* Each channel's input ramps through its level at the sample instant, rising in the first
* frame and falling in the second. The held values then differ by twice the slope times the
* offset of the effective instant from the nominal one, while static errors cancel. The
* nominal instant is the feedback phase edge that the sequencer drives. At 0.05 V/us the
* bottom plates move 4 mV in the clock between the feedback and sample edges, and 0.01 ns
* of skew still reads as 1 uV.
.param slope=0.05e6
.param lead=200n trail=100n
.param level0=0.6 level1=0 level2=-0.6 level3=0.3

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
xiref vdd iref gotsam_iref_source
vhalf half 0 0
vcm vcm 0 0.9

* RAMPS: +FULL SCALE, ZERO, -FULL SCALE AND +HALF SCALE, EACH SIDE THROUGH 1 KOHM
.param step={hold_start_0 + 0.5u}
.param t0a={sample_instant_0 - lead} t0b={sample_instant_0 + trail}
.param t1a={sample_instant_1 - lead} t1b={sample_instant_1 + trail}
* Each side has its own source, because behavioural sources here made the runs many times slower.
vsp0 sp0 0 pwl(0 {0.9 + (level0-slope*lead)/2} {t0a} {0.9 + (level0-slope*lead)/2} {t0b} {0.9 + (level0+slope*trail)/2}
+ {step} {0.9 + (level0+slope*trail)/2} {step+100n} {0.9 + (level0+slope*lead)/2} {t1a} {0.9 + (level0+slope*lead)/2} {t1b} {0.9 + (level0-slope*trail)/2})
vsn0 sn0 0 pwl(0 {0.9 - (level0-slope*lead)/2} {t0a} {0.9 - (level0-slope*lead)/2} {t0b} {0.9 - (level0+slope*trail)/2}
+ {step} {0.9 - (level0+slope*trail)/2} {step+100n} {0.9 - (level0+slope*lead)/2} {t1a} {0.9 - (level0+slope*lead)/2} {t1b} {0.9 - (level0-slope*trail)/2})
vsp1 sp1 0 pwl(0 {0.9 + (level1-slope*lead)/2} {t0a} {0.9 + (level1-slope*lead)/2} {t0b} {0.9 + (level1+slope*trail)/2}
+ {step} {0.9 + (level1+slope*trail)/2} {step+100n} {0.9 + (level1+slope*lead)/2} {t1a} {0.9 + (level1+slope*lead)/2} {t1b} {0.9 + (level1-slope*trail)/2})
vsn1 sn1 0 pwl(0 {0.9 - (level1-slope*lead)/2} {t0a} {0.9 - (level1-slope*lead)/2} {t0b} {0.9 - (level1+slope*trail)/2}
+ {step} {0.9 - (level1+slope*trail)/2} {step+100n} {0.9 - (level1+slope*lead)/2} {t1a} {0.9 - (level1+slope*lead)/2} {t1b} {0.9 - (level1-slope*trail)/2})
vsp2 sp2 0 pwl(0 {0.9 + (level2-slope*lead)/2} {t0a} {0.9 + (level2-slope*lead)/2} {t0b} {0.9 + (level2+slope*trail)/2}
+ {step} {0.9 + (level2+slope*trail)/2} {step+100n} {0.9 + (level2+slope*lead)/2} {t1a} {0.9 + (level2+slope*lead)/2} {t1b} {0.9 + (level2-slope*trail)/2})
vsn2 sn2 0 pwl(0 {0.9 - (level2-slope*lead)/2} {t0a} {0.9 - (level2-slope*lead)/2} {t0b} {0.9 - (level2+slope*trail)/2}
+ {step} {0.9 - (level2+slope*trail)/2} {step+100n} {0.9 - (level2+slope*lead)/2} {t1a} {0.9 - (level2+slope*lead)/2} {t1b} {0.9 - (level2-slope*trail)/2})
vsp3 sp3 0 pwl(0 {0.9 + (level3-slope*lead)/2} {t0a} {0.9 + (level3-slope*lead)/2} {t0b} {0.9 + (level3+slope*trail)/2}
+ {step} {0.9 + (level3+slope*trail)/2} {step+100n} {0.9 + (level3+slope*lead)/2} {t1a} {0.9 + (level3+slope*lead)/2} {t1b} {0.9 + (level3-slope*trail)/2})
vsn3 sn3 0 pwl(0 {0.9 - (level3-slope*lead)/2} {t0a} {0.9 - (level3-slope*lead)/2} {t0b} {0.9 - (level3+slope*trail)/2}
+ {step} {0.9 - (level3+slope*trail)/2} {step+100n} {0.9 - (level3+slope*lead)/2} {t1a} {0.9 - (level3+slope*lead)/2} {t1b} {0.9 - (level3-slope*trail)/2})
rsp0 sp0 inp0 1k
rsn0 sn0 inn0 1k
rsp1 sp1 inp1 1k
rsn1 sn1 inn1 1k
rsp2 sp2 inp2 1k
rsn2 sn2 inn2 1k
rsp3 sp3 inp3 1k
rsn3 sn3 inn3 1k

* CORE AND LOAD
xdut vdd 0 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 vmp vmn iref
+ sample feedback hold sel0 sel1 sel2 sel3 active0 active1 active2 active3 refresh transfer half gotsam_neutral
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
xload vdd 0 vmp vmn vcm phi1 phi2 gotsam_modulator_load

* KLU is about a quarter faster here; it is left out of the .ac benches, where it loses the operating point.
.options klu
.tran 0.5n {phases_end} 0 2n

* window ends, read back in .control
vend00 end00 0 {slot_end_0_0}
vend01 end01 0 {slot_end_0_1}
vend02 end02 0 {slot_end_0_2}
vend03 end03 0 {slot_end_0_3}
vend10 end10 0 {slot_end_1_0}
vend11 end11 0 {slot_end_1_1}
vend12 end12 0 {slot_end_1_2}
vend13 end13 0 {slot_end_1_3}
vslope slopev 0 {slope}

.control
save xdut.outp0 xdut.outn0 xdut.outp1 xdut.outn1 xdut.outp2 xdut.outn2 xdut.outp3 xdut.outn3 end00 end01 end02 end03 end10 end11 end12 end13 slopev
run

* held output over the last 200 ns of each channel's slot, on the rise and on the fall
let instants = vector(4)
foreach channel 0 1 2 3
  let output = v(xdut.outp$channel) - v(xdut.outn$channel)
  let stop = v(end0$channel)[0]
  let start = stop - 200e-9
  meas tran rise avg output from=$&start to=$&stop
  let stop = v(end1$channel)[0]
  let start = stop - 200e-9
  meas tran fall avg output from=$&start to=$&stop
  let instants[$channel] = (rise - fall) / (2 * v(slopev)[0]) * 1e9
  let shown = instants[$channel]
  echo "channel $channel effective sample instant $&shown ns from the feedback phase edge"
end
let skew = vecmax(instants) - vecmin(instants)
echo "skew_ns = $&skew"
* In batch mode ngspice runs the analysis again after .control, so stop here.
quit
.endc

.end
