Gotsam neutral whole frame from power-up at the test length

.include ../../circuit/gotsam_neutral.sp
.include ../modulator_load.sp
.include ../sources.sp
.include sequencer.sp

.param rate=0 fullscale=0
.param tclk={1/12.582912e6}
.param tramp=1u trelease=2u
* The run ends just after the first test-length frame of 200 clocks, which is judged.
.param tstop={trelease + 206*tclk}

* SUPPLY, RESET AND PINS
* RATE and TEST_LENGTH are set before reset is released, so the first frame already has its length.
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
vrate rate 0 {rate*vdd}
vtest test_length 0 {vdd}
xiref vdd iref gotsam_iref_source
vcm vcm 0 0.9

* CLOCK AND MODULATOR PHASES
vclk clk 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vphi1 phi1 0 pulse(0 {vdd} {tclk/2+2n} 0.2n 0.2n {tclk/2-2.2n} {tclk})
vphi2 phi2 0 pulse(0 {vdd} {tclk+2n} 0.2n 0.2n {tclk/2-2.2n} {tclk})

* THREE PHASES AND THE NEUTRAL
* 200, 190 and 160 mVpp differential, 120 degrees apart, and 60 mVpp for the neutral current,
* or 1.2 Vpp each at full scale, 50 Hz, each side through 1 kOhm
.param amp0={0.3*fullscale + 0.05*(1-fullscale)}
.param amp1={0.3*fullscale + 0.0475*(1-fullscale)}
.param amp2={0.3*fullscale + 0.04*(1-fullscale)}
.param amp3={0.3*fullscale + 0.015*(1-fullscale)}
vsp0 sp0 0 sin(0.9 {amp0} 50 0 0 45)
vsn0 sn0 0 sin(0.9 {amp0} 50 0 0 225)
vsp1 sp1 0 sin(0.9 {amp1} 50 0 0 -75)
vsn1 sn1 0 sin(0.9 {amp1} 50 0 0 105)
vsp2 sp2 0 sin(0.9 {amp2} 50 0 0 -195)
vsn2 sn2 0 sin(0.9 {amp2} 50 0 0 -15)
vsp3 sp3 0 sin(0.9 {amp3} 50 0 0 -105)
vsn3 sn3 0 sin(0.9 {amp3} 50 0 0 75)
rsp0 sp0 inp0 1k
rsn0 sn0 inn0 1k
rsp1 sp1 inp1 1k
rsn1 sn1 inn1 1k
rsp2 sp2 inp2 1k
rsn2 sn2 inn2 1k
rsp3 sp3 inp3 1k
rsn3 sn3 inn3 1k

* CORE, SEQUENCER AND LOAD
xdut vdd 0 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 vmp vmn iref
+ sample feedback hold sel0 sel1 sel2 sel3 active0 active1 active2 active3 refresh transfer half gotsam_neutral
xsequencer vdd clk rst_n rate test_length sample feedback hold sel0 sel1 sel2 sel3
+ active0 active1 active2 active3 refresh transfer half mod_reset channel0 channel1 channel2
+ gotsam_neutral_sequencer_cosim
xload vdd 0 vmp vmn vcm phi1 phi2 gotsam_modulator_load

* KLU is about a quarter faster here; it is left out of the .ac benches, where it loses the operating point.
.options klu
.tran 0.2n {tstop} 0 1n

.control
set wr_singlescale
set wr_vecnames
save vmp vmn sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 feedback phi1 mod_reset channel0 channel1 channel2
run
wrdata frame.dat vmp vmn sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 feedback phi1 mod_reset channel0 channel1 channel2
* In batch mode ngspice runs the analysis again after .control, so stop here.
quit
.endc

.end
