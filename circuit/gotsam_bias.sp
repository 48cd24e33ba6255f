.subckt gotsam_bias VDD VSS IREF HALF VCAS VMID

* HALF DRIVER
* minimum inverters, about 1.5 fF on the logic line
xhalf_in_n half_bar HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_in_p half_bar HALF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhalf_out_n half_on half_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_out_p half_on half_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REFERENCE
* IREF feeds six unit cells, or twelve while HALF is high, so each unit carries IREF/6 or
* IREF/12 and every output follows. The diode connection is taken above the cascode.
* Unit mirror L 4 um for matching and output resistance, cascode L 1 um
xref_mirror ref_mirror IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xref_cascode IREF VCAS ref_mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xhalf_mirror half_mirror IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xhalf_cascode half_cascode VCAS half_mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
* standard-Vt switch, fully off at 0 V gate with its source near ground
xhalf_switch IREF half_on half_cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODE BIAS
* One unit current through a long narrow diode sets VCAS so that every mirror unit sees
* 0.19 to 0.32 V of drain voltage over the corners and both HALF levels
xvcas_mirror vcas_gate IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcas_load vcas_gate vcas_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcas_source VCAS vcas_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcas_diode VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VMID DIVIDER
* The two S3 clamps and the two mux clamps of each idle channel return their open halves'
* leakage here, up to about 0.3 uA each at ff_hot, so the divider is kept low: res_high_po at
* 46 kOhm a side, 20 uA at tt, which holds VMID within about 10 mV in the three-channel macro.
* In the four-channel macro, whose waiting channels hold at lower bias and leak more, VMID fell
* by 54 mV at ff_hot at a fifth of full bias; its droop rows judge that. 3.6 pF gives an 80 ns
* time constant.
xvmid_upper VDD VMID VSS sky130_fd_pr__res_high_po w=0.35 l=50
xvmid_lower VMID VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
xvmid_cap0 VMID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvmid_cap1 VMID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends gotsam_bias
