Gotsam neutral power over one four-channel 4096 Hz frame

.include ../../circuit/gotsam_neutral.sp
.include ../modulator_load.sp
.include ../sources.sp
.include sequencer.sp

.param tclk={1/12.582912e6}
.param trelease=2u
* The first frame begins at the third rising CLK edge after RST_N rises.
.param frame_start={tclk/2 + (floor((trelease - tclk/2)/tclk) + 3)*tclk}
.param frame_end={frame_start + 3072*tclk}

* SUPPLIES
* The core alone is on vdd. The reference source and the modulator have their own, and the
* 10 uA that the core sinks from IREF is charged to the core below.
vvdd vdd 0 pwl(0 0 1u {vdd})
vsupply supply 0 {vdd}
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
vrate rate 0 0
vtest test_length 0 0
xiref supply iref_source gotsam_iref_source
viref iref_source iref 0
vcm vcm 0 0.9

* CLOCK, MODULATOR CAPACITOR CONNECTED
* The modulator capacitor stays on VM instead of switching every clock, as in the three-channel
* power bench, where a run with it switching gave the same power and took six times as long.
vclk clk 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0

* THREE PHASES AND THE NEUTRAL AT -1 DBFS
vsp0 sp0 0 sin(0.9 0.267 50 0 0 45)
vsn0 sn0 0 sin(0.9 0.267 50 0 0 225)
vsp1 sp1 0 sin(0.9 0.267 50 0 0 -75)
vsn1 sn1 0 sin(0.9 0.267 50 0 0 105)
vsp2 sp2 0 sin(0.9 0.267 50 0 0 -195)
vsn2 sn2 0 sin(0.9 0.267 50 0 0 -15)
vsp3 sp3 0 sin(0.9 0.267 50 0 0 -105)
vsn3 sn3 0 sin(0.9 0.267 50 0 0 75)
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
xsequencer supply clk rst_n rate test_length sample feedback hold sel0 sel1 sel2 sel3
+ active0 active1 active2 active3 refresh transfer half mod_reset channel0 channel1 channel2
+ gotsam_neutral_sequencer_cosim
xload supply 0 vmp vmn vcm phi1 phi2 gotsam_modulator_load

* KLU is about a quarter faster here; it is left out of the .ac benches, where it loses the operating point.
.options klu
.tran 5n {frame_end + 100n} 0 20n

.meas tran core_current avg i(vvdd) from={frame_start} to={frame_end}
.meas tran reference_current avg i(viref) from={frame_start} to={frame_end}
.meas tran power_mw param='vdd*(reference_current - core_current)*1e3'

.control
save vvdd#branch viref#branch
run
* In batch mode ngspice runs the analysis again after .control, so stop here.
quit
.endc

.end
