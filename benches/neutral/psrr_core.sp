* SUPPLY REJECTION BENCH IN HOLD, FOUR CHANNELS

* REFERENCE
xiref vdd iref gotsam_iref_source
vcm vcm 0 0.9

* HOLD, CHANNEL 0 ON VM, ALL AT FULL BIAS, CMFB STATIC
vsample sample 0 0
vfeedback feedback 0 0
vhold hold 0 {vdd}
vrefresh refresh 0 0
vtransfer transfer 0 {vdd}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vactive active 0 {vdd}
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0

* INPUTS: +FULL SCALE, ZERO, -FULL SCALE, AND +HALF SCALE ON CHANNEL 3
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
xdut vdd 0 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 vmp vmn iref
+ sample feedback hold sel0 sel1 sel2 sel3 active active active active refresh transfer half gotsam_neutral
xload vdd 0 vmp vmn vcm phi1 phi2 gotsam_modulator_load

* BENCH-ONLY DC PATHS
* In hold, X and CMC connect only to capacitors and gates. Each output reaches its X through
* 1 GOhm and its held value, and each CMC is servoed through 1 GOhm to the level that puts the
* output common mode on the input common mode. The servo senses through a 1 MOhm, 1 F filter,
* so it acts at DC alone. At 2.048 kHz, 10 pF is 7.8 MOhm, so the paths move the figure by under 1%.
vheldp0 heldp0 xdut.outp0 -0.3
vheldn0 heldn0 xdut.outn0 0.3
vheldp1 heldp1 xdut.outp1 0
vheldn1 heldn1 xdut.outn1 0
vheldp2 heldp2 xdut.outp2 0.3
vheldn2 heldn2 xdut.outn2 -0.3
vheldp3 heldp3 xdut.outp3 -0.15
vheldn3 heldn3 xdut.outn3 0.15
rdcp0 heldp0 xdut.xchannel0.xp 1G
rdcn0 heldn0 xdut.xchannel0.xn 1G
rdcp1 heldp1 xdut.xchannel1.xp 1G
rdcn1 heldn1 xdut.xchannel1.xn 1G
rdcp2 heldp2 xdut.xchannel2.xp 1G
rdcn2 heldn2 xdut.xchannel2.xn 1G
rdcp3 heldp3 xdut.xchannel3.xp 1G
rdcn3 heldn3 xdut.xchannel3.xn 1G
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
bservo0 servo0 0 v = v(xdut.xchannel0.vbn) + 30*v(ocmf0)
bservo1 servo1 0 v = v(xdut.xchannel1.vbn) + 30*v(ocmf1)
bservo2 servo2 0 v = v(xdut.xchannel2.vbn) + 30*v(ocmf2)
bservo3 servo3 0 v = v(xdut.xchannel3.vbn) + 30*v(ocmf3)
rservo0 servo0 xdut.xchannel0.cmc 1G
rservo1 servo1 xdut.xchannel1.cmc 1G
rservo2 servo2 xdut.xchannel2.cmc 1G
rservo3 servo3 xdut.xchannel3.cmc 1G
