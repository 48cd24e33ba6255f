Gotsam neutral droop of the held channels with the clock stopped, at hold bias between the readings

.include ../../circuit/gotsam_neutral.sp
.include ../modulator_load.sp
.include ../sources.sp
.include droop_phases.sp

.param rate=0
* the last hold of a four-channel frame, 185.6 us at 4096 Hz or 735.0 us at 1024 Hz, rounded up
.param wait={186u + 554u*rate}
.param early={hold_start_1 + 1u}
.param late={hold_start_1 + 1u + wait}
* channel 3 waits three slots less its 16-clock wake-up, 1736 clocks or 6920 at rate 1
.param wake={hold_start_1 + (3*(584 + 1728*rate) - 16)/12.582912e6}

* SUPPLY, REFERENCE AND RATE
vvdd vdd 0 {vdd}
xiref vdd iref gotsam_iref_source
vhalf half 0 {rate*vdd}
vcm vcm 0 0.9

* INPUTS: +FULL SCALE, ZERO, -FULL SCALE, AND -FULL SCALE ON CHANNEL 3
* Minus full scale drooped most in the three-channel runs at ff_hot and rate 1.
vsp0 sp0 0 1.2
vsn0 sn0 0 0.6
vsp1 sp1 0 0.9
vsn1 sn1 0 0.9
vsp2 sp2 0 0.6
vsn2 sn2 0 1.2
vsp3 sp3 0 0.6
vsn3 sn3 0 1.2
rsp0 sp0 inp0 1k
rsn0 sn0 inn0 1k
rsp1 sp1 inp1 1k
rsn1 sn1 inn1 1k
rsp2 sp2 inp2 1k
rsn2 sn2 inn2 1k
rsp3 sp3 inp3 1k
rsn3 sn3 inn3 1k

* BIAS IN THE HOLD
* A waiting channel of this macro runs at a quarter of full bias. Its output common mode then
* falls and takes the hold pair's top plates away from VMID, so the x half of S3 leaks more than
* at full bias. Each channel therefore follows channel 3 through the frame: full bias for the
* early reading, hold bias until 16 clocks before slot 3, and full bias through the slot to the
* late reading.
vholdbias holdbias 0 pwl(0 1 {early + 0.4u} 1 {early + 0.4u + 0.2n} 0 {wake} 0 {wake + 0.2n} 1)
bactive0 waiting0 0 v={v(active0)*v(holdbias)}
bactive1 waiting1 0 v={v(active1)*v(holdbias)}
bactive2 waiting2 0 v={v(active2)*v(holdbias)}
bactive3 waiting3 0 v={v(active3)*v(holdbias)}

* CORE AND LOAD, CLOCK STOPPED
xdut vdd 0 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 vmp vmn iref
+ sample feedback hold sel0 sel1 sel2 sel3 waiting0 waiting1 waiting2 waiting3 refresh transfer half gotsam_neutral
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
xload vdd 0 vmp vmn vcm phi1 phi2 gotsam_modulator_load

* KLU is about a quarter faster here; it is left out of the .ac benches, where it loses the operating point.
.options klu
.tran 0.5n {late + 0.5u} 0 1u

* window starts, read back in .control
vearly mark_early 0 {early}
vlate mark_late 0 {late}

* The hold takes steps of up to 1 us, longer than the 0.4 us windows, and ngspice's avg over a
* window that holds no time point reads 0 without an error. The corners of this source are
* breakpoints, so each window gets a time point every 0.1 us.
vwindow window 0 pwl(0 0 {early} 0 {early + 0.1u} 0 {early + 0.2u} 0 {early + 0.3u} 0 {early + 0.4u} 0
+ {late} 0 {late + 0.1u} 0 {late + 0.2u} 0 {late + 0.3u} 0 {late + 0.4u} 0)

.control
save xdut.outp0 xdut.outn0 xdut.outp1 xdut.outn1 xdut.outp2 xdut.outn2 xdut.outp3 xdut.outn3 mark_early mark_late
run

* held output 1 us into the hold and one hold time later, each averaged over 0.4 us
let early = v(mark_early)[0]
let early_end = early + 0.4e-6
let late = v(mark_late)[0]
let late_end = late + 0.4e-6
foreach channel 0 1 2 3
  let output = v(xdut.outp$channel) - v(xdut.outn$channel)
  meas tran before avg output from=$&early to=$&early_end
  meas tran after avg output from=$&late to=$&late_end
  let droop = abs(after - before) * 1e3
  echo "droop_mv = $&droop"
end
* In batch mode ngspice runs the analysis again after .control, so stop here.
quit
.endc

.end
