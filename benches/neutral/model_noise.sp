Four-channel Gotsam noise of the channels in sample and in hold for the real-number model

* The figures in the comments below were measured on the three-channel core, whose channels are
* the same cell.

.include model_circuit.sp

* The sample and hold configurations are set by these, changed by alterparam in .control.
.param sampling=1 on0=0 on1=0 on2=0 on3=0

* SUPPLY, REFERENCE AND RATE
vvdd vdd 0 {vdd}
xiref vdd iref gotsam_iref_source
vhalf half 0 0
vcm vcm 0 0.9

* PHASES, ALL CHANNELS AT FULL BIAS, CMFB STATIC
* In sample the feedback and input switches are closed and the mux is open. In hold the
* channel that is on VM sees the modulator capacitor connected.
vsample sample 0 {sampling*vdd}
vfeedback feedback 0 {sampling*vdd}
vhold hold 0 {(1 - sampling)*vdd}
vrefresh refresh 0 0
vtransfer transfer 0 {vdd}
vsel0 sel0 0 {on0*vdd}
vsel1 sel1 0 {on1*vdd}
vsel2 sel2 0 {on2*vdd}
vsel3 sel3 0 {on3*vdd}
vactive active 0 {vdd}
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0

* INPUTS: +FULL SCALE, ZERO, -FULL SCALE, +HALF SCALE
* .noise needs an input source with an AC value, though only the output noise is used.
vsp0 sp0 0 dc 1.2 ac 1
vsn0 sn0 0 0.6
vsp1 sp1 0 dc 0.9 ac 1
vsn1 sn1 0 0.9
vsp2 sp2 0 dc 0.6 ac 1
vsn2 sn2 0 1.2
vsp3 sp3 0 dc 1.05 ac 1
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
xdut vdd 0 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 vmp vmn iref
+ sample feedback hold sel0 sel1 sel2 sel3 active active active active refresh transfer half gotsam_neutral
xload vdd 0 vmp vmn vcm phi1 phi2 gotsam_modulator_load

* BENCH-ONLY DC PATHS
* In hold X and CMC connect only to capacitors and gates, so each output reaches its X through
* 100 GOhm and its held value, and each CMC is servoed through 100 GOhm to the level that puts
* the output common mode on the input common mode, sensed through a 1 MOhm, 1 F filter. The
* paths' noise reaches above 1 kHz, where the integration starts: at tt, 1 GOhm paths raised the
* density on VM at 1 kHz from 165 to 187 nV/rtHz, and 100 GOhm paths add under 0.1%. The servo
* gain of 3000 keeps the output common mode within 1 mV through them. At 105 C the leakage at X
* lifts its common mode by about 30 mV. In sample S3 closes the loop and the paths carry under 1 nA.
vheldp0 heldp0 xdut.outp0 -0.3
vheldn0 heldn0 xdut.outn0 0.3
vheldp1 heldp1 xdut.outp1 0
vheldn1 heldn1 xdut.outn1 0
vheldp2 heldp2 xdut.outp2 0.3
vheldn2 heldn2 xdut.outn2 -0.3
vheldp3 heldp3 xdut.outp3 -0.15
vheldn3 heldn3 xdut.outn3 0.15
rdcp0 heldp0 xdut.xchannel0.xp 100G
rdcn0 heldn0 xdut.xchannel0.xn 100G
rdcp1 heldp1 xdut.xchannel1.xp 100G
rdcn1 heldn1 xdut.xchannel1.xn 100G
rdcp2 heldp2 xdut.xchannel2.xp 100G
rdcn2 heldn2 xdut.xchannel2.xn 100G
rdcp3 heldp3 xdut.xchannel3.xp 100G
rdcn3 heldn3 xdut.xchannel3.xn 100G
bsense0 ocm0 0 v = 0.5*(v(xdut.outp0) + v(xdut.outn0)) - 0.5*(v(inp0) + v(inn0))
bsense1 ocm1 0 v = 0.5*(v(xdut.outp1) + v(xdut.outn1)) - 0.5*(v(inp1) + v(inn1))
bsense2 ocm2 0 v = 0.5*(v(xdut.outp2) + v(xdut.outn2)) - 0.5*(v(inp2) + v(inn2))
bsense3 ocm3 0 v = 0.5*(v(xdut.outp3) + v(xdut.outn3)) - 0.5*(v(inp3) + v(inn3))
rsense0 ocm0 ocmf0 1meg
rsense1 ocm1 ocmf1 1meg
rsense2 ocm2 ocmf2 1meg
rsense3 ocm3 ocmf3 1meg
csense0 ocmf0 0 1
csense1 ocmf1 0 1
csense2 ocmf2 0 1
csense3 ocmf3 0 1
bservo0 servo0 0 v = v(xdut.xchannel0.vbn) + 3000*v(ocmf0)
bservo1 servo1 0 v = v(xdut.xchannel1.vbn) + 3000*v(ocmf1)
bservo2 servo2 0 v = v(xdut.xchannel2.vbn) + 3000*v(ocmf2)
bservo3 servo3 0 v = v(xdut.xchannel3.vbn) + 3000*v(ocmf3)
rservo0 servo0 xdut.xchannel0.cmc 100G
rservo1 servo1 xdut.xchannel1.cmc 100G
rservo2 servo2 xdut.xchannel2.cmc 100G
rservo3 servo3 xdut.xchannel3.cmc 100G

* VOLTAGE ACROSS EACH HOLD PAIR
* The charge that the opening of S3 freezes is set by the voltage across the hold capacitors.
bpair0 pair0 0 v = v(xdut.xchannel0.xp) - v(xdut.xchannel0.bp) - v(xdut.xchannel0.xn) + v(xdut.xchannel0.bn)
bpair1 pair1 0 v = v(xdut.xchannel1.xp) - v(xdut.xchannel1.bp) - v(xdut.xchannel1.xn) + v(xdut.xchannel1.bn)
bpair2 pair2 0 v = v(xdut.xchannel2.xp) - v(xdut.xchannel2.bp) - v(xdut.xchannel2.xn) + v(xdut.xchannel2.bn)
bpair3 pair3 0 v = v(xdut.xchannel3.xp) - v(xdut.xchannel3.bp) - v(xdut.xchannel3.xn) + v(xdut.xchannel3.bn)

.control
set wr_singlescale
set wr_vecnames

* SAMPLE
op
foreach channel 0 1 2 3
  let ocm = v(ocm$channel)
  echo "sample, channel $channel: output common mode $&ocm V from the input"
  if abs(ocm) > 0.01
    echo "Error: channel $channel output common mode is $&ocm V from the input common mode"
  end
end
foreach channel 0 1 2 3
  noise v(pair$channel) vsp$channel dec 10 1k 10G
  let total = onoise_total
  echo "noise sample $channel $&total"
  destroy all
end

* HOLD, EACH CHANNEL ON VM IN TURN
foreach channel 0 1 2 3
  alterparam sampling=0
  alterparam on0=0
  alterparam on1=0
  alterparam on2=0
  alterparam on3=0
  alterparam on$channel=1
  reset
  op
  let ocm = v(ocm$channel)
  let held = v(vmp) - v(vmn)
  echo "hold, channel $channel: output common mode $&ocm V from the input, VM $&held V"
  if abs(ocm) > 0.01
    echo "Error: channel $channel output common mode is $&ocm V from the input common mode"
  end
  * The sweep stops at 1 GHz because at ss_cold the density above 2 GHz comes out as NaN. The
  * mean of a conversion removes such broadband noise, so at tt the part above 1 GHz adds under
  * 2% to the noise of a conversion, though 3 to 7% to the figure at each phase.
  noise v(vmp, vmn) vsp$channel dec 20 1k 1G
  let total = onoise_total
  echo "noise hold $channel $&total"
  setplot noise1
  wrdata model_noise_hold{$channel}.dat onoise_spectrum
  destroy all
end
quit
.endc

.end
