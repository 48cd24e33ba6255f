Gotsam droop of the held channels with the clock stopped, at hold bias between the readings

.include ../circuit/gotsam.sp
.include modulator_load.sp
.include sources.sp
.include droop_phases.sp

.param rate=0
* the last hold of a 4096 Hz frame, or of a 1024 Hz frame
.param wait={185u + 555u*rate}
.param early={hold_start_1 + 1u}
.param late={hold_start_1 + 1u + wait}
.param wake={16*1/12.582912e6}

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

* BIAS IN THE HOLD
* A waiting channel runs at a third of full bias, where its output common mode falls and takes
* the hold pair's top plates away from VMID. Each channel goes to hold bias after the early
* reading and wakes 16 clocks before the late one, so both readings are taken at full bias.
vholdbias holdbias 0 pwl(0 1 {early + 0.4u} 1 {early + 0.4u + 0.2n} 0 {late - wake} 0 {late - wake + 0.2n} 1)
bactive0 waiting0 0 v={v(active0)*v(holdbias)}
bactive1 waiting1 0 v={v(active1)*v(holdbias)}
bactive2 waiting2 0 v={v(active2)*v(holdbias)}

* CORE AND LOAD, CLOCK STOPPED
xdut vdd 0 inp0 inn0 inp1 inn1 inp2 inn2 vmp vmn iref
+ sample feedback hold sel0 sel1 sel2 waiting0 waiting1 waiting2 refresh transfer half gotsam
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
save xdut.outp0 xdut.outn0 xdut.outp1 xdut.outn1 xdut.outp2 xdut.outn2 mark_early mark_late
run

* held output 1 us into the hold and one hold time later, each averaged over 0.4 us
let early = v(mark_early)[0]
let early_end = early + 0.4e-6
let late = v(mark_late)[0]
let late_end = late + 0.4e-6
foreach channel 0 1 2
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
