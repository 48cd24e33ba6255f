Gotsam small step of one channel in hold with the mux open, read as a ring ratio

.include ../circuit/gotsam_channel.sp
.include ../circuit/gotsam_bias.sp
.include ../circuit/gotsam_bias_output.sp
.include ../circuit/gotsam_mux_input.sp
.include modulator_load.sp
.include sources.sp

.param rate=0

* SUPPLY, REFERENCE AND RATE
vvdd vdd 0 {vdd}
xiref vdd iref gotsam_iref_source
vhalf half 0 {rate*vdd}
vcm vcm 0 0.9

* ZERO INPUT, 1 KOHM SOURCES
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 1k
rsn sn inn 1k

.include channel_core.sp

* PHASES
* The run starts in sample with both CMFB switch pairs closed, so the operating point ties CMC
* to VBN and needs no CMFB clocking to settle. Refresh then opens and transfer stays closed, as
* in hold. Feedback, sample and hold follow one clock apart, and the channel holds at full bias
* with the mux open.
.param clock={1/12.582912e6} edge=0.2n
.param refresh_open={clock} feedback_open={2*clock} sample_open={3*clock} hold_close={4*clock}
vsample sample 0 pwl(0 {vdd} {sample_open} {vdd} {sample_open + edge} 0)
vfeedback feedback 0 pwl(0 {vdd} {feedback_open} {vdd} {feedback_open + edge} 0)
vhold hold 0 pwl(0 0 {hold_close} 0 {hold_close + edge} {vdd})
vrefresh refresh 0 pwl(0 {vdd} {refresh_open} {vdd} {refresh_open + edge} 0)
vtransfer transfer 0 {vdd}
vsel0 sel0 0 0
vactive0 active0 0 {vdd}
vactive1 active1 0 {vdd}
vactive2 active2 0 {vdd}

* KICK INTO X
* 10 fC lands on each X through 50 fF in 1 ns, opposite on the two sides. Until S2 and the OTA
* respond, the bottom plates follow X, which jumps by about 1 mV differential for each fC; a kick
* of 50 fC or more drives the input pair out of its linear range and changes the ring.
.param kick_charge=10f
.param kick={hold_close + 2*clock}
vstep step 0 pwl(0 0 {kick} 0 {kick + 1n} {kick_charge/50f})
estep stepn 0 step 0 -1
cstepp step xdut.xp 50f
cstepn stepn xdut.xn 50f
vkick mark_kick 0 {kick}

* The ring's last extrema are microvolts, so the run needs a far tighter tolerance than the
* configuration's; this line comes after it and wins. Steps of 0.2 ns moved the ratio by 1 %.
.options klu reltol=1e-6
.tran 0.05n {kick + 100n} {kick - 30n} 0.1n

.control
set wr_singlescale
set wr_vecnames
save outp outn mark_kick
run
let output = v(outp) - v(outn)
let kick = v(mark_kick)
wrdata ring.dat output kick
quit
.endc

.end
