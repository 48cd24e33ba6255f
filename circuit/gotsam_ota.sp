.subckt gotsam_ota VDD VSS XP XN OUTP OUTN CMC VBN IB

* INPUT PAIR
* Every multi-finger device is written as m= fingers, as drawn. The kit adjusts the threshold by the instance
* width, so nf= would model one wide device, which overstated the narrow tail against its replica at ss.
* lvt for tail headroom at ss_cold, 16 fingers of 15 um in weak inversion for gm, L 0.75 um for fold-node resistance
xin_p fold_p XP tail VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=16 mult=16
xin_n fold_n XN tail VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.75 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=16 mult=16
* 20 fingers of 2.75 um, 22 sink units or 132 uA. The pair takes this much of the fold current
* because its gm and slew set half-bias settling when hot; the cascodes keep 12 uA when it is fully steered.
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.75 l=0.5 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 m=20 mult=20

* FOLD SOURCES
* 24 fingers of 25 um, 144 uA each, saturated at 0.2 V
xfold_p fold_p bias_g VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 m=24 mult=24
xfold_n fold_n bias_g VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 m=24 mult=24

* PMOS CASCODES
* L 0.5 um keeps the fold-node pole near 250 MHz
xcasp_p OUTP bias_pc fold_p VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=10 mult=10
xcasp_n OUTN bias_pc fold_n VDD sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=10 mult=10

* NMOS CASCODES
* L 1 um for output resistance
xcasn_p OUTP bias_nc sink_p VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6 mult=6
xcasn_n OUTN bias_nc sink_n VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=6 mult=6

* SINKS
* 14 fingers of 2.33 um, 13 sink units or 78 uA each at CMC equal to VBN, so that a sink and half the tail
* match the 24 units of a fold source. The generator draws fingers on a 10 nm step.
* The sink unit is short so that its gates load CMC little against the CMFB capacitors. A drop to hold bias
* then takes the output common mode only a little further than the sink gate voltage falls.
xsink_p sink_p CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.33 l=0.5 ad=0.6757 as=0.6757 pd=5.24 ps=5.24 m=14 mult=14
xsink_n sink_n CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2.33 l=0.5 ad=0.6757 as=0.6757 pd=5.24 ps=5.24 m=14 mult=14

* OUTPUT COMPENSATION
* Each output sees 1.15 pF through 0.74 kOhm to VSS. At every locked corner the zero keeps 60 degrees in hold
* while the mux leaves the output unloaded. A larger resistor rings the hold loop at ss_cold, and a larger
* capacitor slows half-bias settling when hot.
* 1.41 um is a width that the layout generator draws
xzero_p OUTP comp_p VSS sky130_fd_pr__res_high_po_1p41 l=1.9
xzero_n OUTN comp_n VSS sky130_fd_pr__res_high_po_1p41 l=1.9
xcomp_p comp_p VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=20.7
xcomp_n comp_n VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=20.7

* INPUT BIAS DIODE
* lvt and L 2 um so that IB sits near 0.78 V at ss_cold, leaving headroom for the mirror that sinks it
xib IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS CASCODE BIAS
* quarter copy of IB into a long narrow diode, about 0.25 V above the sink gate
xnc_src bias_nc IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnc_diode bias_nc bias_nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FOLD GATE BIAS
* The standard-Vt diode is fed from the cascode bias rather than from IB, so IB keeps its lvt headroom.
xg_sink bias_g bias_nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one sixtieth of a fold source
xg_diode bias_g bias_g VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS CASCODE BIAS
* The diode is high-Vt and runs near weak inversion as the cascodes do, so the fold sources keep
* 0.17 to 0.26 V over temperature and supply. A standard-Vt diode in strong inversion left them
* 0.33 to 0.36 V when hot, which put the cascodes in triode at the top of the swing on a 1.62 V supply.
xpc_sink bias_pc bias_nc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpc_diode bias_pc bias_pc VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* SINK REPLICA
* One fold finger feeds one sink unit through matched cascodes. That unit stands for a sink plus half the tail,
* so VBN is the sink gate voltage at which the output common mode balances.
xrep_fold rep_fold bias_g VDD VDD sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xrep_casp VBN bias_pc rep_fold VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
xrep_casn VBN bias_nc rep_sink VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
xrep_sink rep_sink VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends gotsam_ota
