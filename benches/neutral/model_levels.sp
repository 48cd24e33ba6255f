Four-channel Gotsam channel characterisation for the real-number model

.include model_circuit.sp
.include model_levels_phases.sp
.include model_levels_inputs.sp

.param rate=0

* SUPPLY, REFERENCE AND RATE
vvdd vdd 0 {vdd}
xiref vdd iref gotsam_iref_source
vhalf half 0 {rate*vdd}
vcm vcm 0 0.9

* INPUTS THROUGH 1 KOHM
rsp0 sp0 inp0 1k
rsn0 sn0 inn0 1k
rsp1 sp1 inp1 1k
rsn1 sn1 inn1 1k
rsp2 sp2 inp2 1k
rsn2 sn2 inn2 1k
rsp3 sp3 inp3 1k
rsn3 sn3 inn3 1k

* CORE AND LOAD
* The modulator is clocked only in the slots of the residue frame.
xdut vdd 0 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 vmp vmn iref
+ sample feedback hold sel0 sel1 sel2 sel3 active0 active1 active2 active3 refresh transfer half gotsam_neutral
xload vdd 0 vmp vmn vcm phi1 phi2 gotsam_modulator_load

* A maximum step of 10 ns, against the 2 ns of the sample_error bench, moved the held values
* of the three-channel core by under 0.5 uV at ss_cold.
.options klu
.tran 0.5n {run_end} 0 10n

.control
set wr_singlescale
set wr_vecnames
save xdut.outp0 xdut.outn0 xdut.outp1 xdut.outn1 xdut.outp2 xdut.outn2 xdut.outp3 xdut.outn3 sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 vmp vmn
run
wrdata model_levels.dat xdut.outp0 xdut.outn0 xdut.outp1 xdut.outn1 xdut.outp2 xdut.outn2 xdut.outp3 xdut.outn3 sp0 sn0 sp1 sn1 sp2 sn2 sp3 sn3 vmp vmn
* In batch mode ngspice runs the analysis again after .control, so stop here.
quit
.endc

.end
