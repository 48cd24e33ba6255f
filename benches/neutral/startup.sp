Gotsam neutral start-up from the supply ramp

.include ../../circuit/gotsam_neutral.sp
.include ../modulator_load.sp
.include ../sources.sp
.include sequencer.sp

.param tclk={1/12.582912e6}
.param tramp=10u

* SUPPLY RAMP, RESET RELEASED AT ITS END, CLOCK RUNNING
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vsupply supply 0 {vdd}
vrst rst_n 0 pwl(0 0 {tramp} 0 {tramp+1n} {vdd})
vrate rate 0 0
vtest test_length 0 0
xiref vdd iref gotsam_iref_source
vcm vcm 0 0.9
vclk clk 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})

* The run ends inside the first 736-clock sample window, while the mux is open, so the
* modulator capacitor is left connected rather than switched.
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

* CORE, SEQUENCER AND LOAD
xdut vdd 0 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 vmp vmn iref
+ sample feedback hold sel0 sel1 sel2 sel3 active0 active1 active2 active3 refresh transfer half gotsam_neutral
xsequencer supply clk rst_n rate test_length sample feedback hold sel0 sel1 sel2 sel3
+ active0 active1 active2 active3 refresh transfer half mod_reset channel0 channel1 channel2
+ gotsam_neutral_sequencer_cosim
xload supply 0 vmp vmn vcm phi1 phi2 gotsam_modulator_load

* KLU is about a quarter faster here; it is left out of the .ac benches, where it loses the operating point.
.options klu
.tran 1n {tramp + 25u} 0 10n

.control
set wr_singlescale
set wr_vecnames
save vdd clk inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3
+ xdut.outp0 xdut.outn0 xdut.outp1 xdut.outn1 xdut.outp2 xdut.outn2 xdut.outp3 xdut.outn3
+ @m.xdut.xbias_output0.xhold_cascode.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias_output0.xactive_steer.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias_output1.xhold_cascode.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias_output1.xactive_steer.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias_output2.xhold_cascode.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias_output2.xactive_steer.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias_output3.xhold_cascode.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias_output3.xactive_steer.msky130_fd_pr__nfet_01v8[id]
run
let icm0 = 0.5*(v(inp0) + v(inn0))
let icm1 = 0.5*(v(inp1) + v(inn1))
let icm2 = 0.5*(v(inp2) + v(inn2))
let icm3 = 0.5*(v(inp3) + v(inn3))
let ocm0 = 0.5*(v(xdut.outp0) + v(xdut.outn0))
let ocm1 = 0.5*(v(xdut.outp1) + v(xdut.outn1))
let ocm2 = 0.5*(v(xdut.outp2) + v(xdut.outn2))
let ocm3 = 0.5*(v(xdut.outp3) + v(xdut.outn3))
let ib0 = @m.xdut.xbias_output0.xhold_cascode.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias_output0.xactive_steer.msky130_fd_pr__nfet_01v8[id]
let ib1 = @m.xdut.xbias_output1.xhold_cascode.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias_output1.xactive_steer.msky130_fd_pr__nfet_01v8[id]
let ib2 = @m.xdut.xbias_output2.xhold_cascode.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias_output2.xactive_steer.msky130_fd_pr__nfet_01v8[id]
let ib3 = @m.xdut.xbias_output3.xhold_cascode.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias_output3.xactive_steer.msky130_fd_pr__nfet_01v8[id]
let supply = v(vdd)
wrdata startup.dat supply clk icm0 icm1 icm2 icm3 ocm0 ocm1 ocm2 ocm3 ib0 ib1 ib2 ib3
* In batch mode ngspice runs the analysis again after .control, so stop here.
quit
.endc

.end
