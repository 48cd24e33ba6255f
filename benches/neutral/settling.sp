Gotsam neutral hold settling with four mux inputs and the switched modulator load

.include ../../circuit/gotsam_neutral.sp
.include ../modulator_load.sp
.include ../sources.sp
.include settling_phases.sp

.param rate=0
vhalf half 0 {rate*vdd}

* SUPPLY AND REFERENCE
vvdd vdd 0 {vdd}
xiref vdd iref gotsam_iref_source
vcm vcm 0 0.9

* INPUTS AT FULL SCALE, ALTERNATING, 1 KOHM SOURCES
vsp0 sp0 0 1.2
vsn0 sn0 0 0.6
vsp1 sp1 0 0.6
vsn1 sn1 0 1.2
vsp2 sp2 0 1.2
vsn2 sn2 0 0.6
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

* CORE AND LOAD
xdut vdd 0 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 vmp vmn iref
+ sample feedback hold sel0 sel1 sel2 sel3 active0 active1 active2 active3 refresh transfer half gotsam_neutral
xload vdd 0 vmp vmn vcm phi1 phi2 gotsam_modulator_load

* KLU is about a quarter faster here; it is left out of the .ac benches, where it loses the operating point.
.options klu
.tran 0.2n {phases_end} 0 1n

.control
set wr_singlescale
set wr_vecnames
save vmp vmn phi1 hold sel0 sel1 sel2 sel3 mod_reset
run
wrdata settling.dat vmp vmn phi1 hold sel0 sel1 sel2 sel3 mod_reset
* In batch mode ngspice runs the analysis again after .control, so stop here.
quit
.endc

.end
