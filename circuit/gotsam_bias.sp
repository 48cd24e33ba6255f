.subckt gotsam_bias VDD VSS IREF HALF ACTIVE0 ACTIVE1 ACTIVE2 IB0 IB1 IB2 VMID

* LOGIC DRIVERS
* minimum inverters, about 1.5 fF on each logic line
xhalf_in_n half_bar HALF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_in_p half_bar HALF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhalf_out_n half_on half_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhalf_out_p half_on half_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xactive0_in_n active0_bar ACTIVE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive0_in_p active0_bar ACTIVE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xactive0_out_n active0_on active0_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive0_out_p active0_on active0_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xactive1_in_n active1_bar ACTIVE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive1_in_p active1_bar ACTIVE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xactive1_out_n active1_on active1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive1_out_p active1_on active1_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xactive2_in_n active2_bar ACTIVE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive2_in_p active2_bar ACTIVE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xactive2_out_n active2_on active2_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive2_out_p active2_on active2_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* REFERENCE
* IREF feeds six unit cells, or twelve while HALF is high, so each unit carries IREF/6 or
* IREF/12 and every output follows. The diode connection is taken above the cascode.
* Unit mirror L 4 um for matching and output resistance, cascode L 1 um
xref_mirror ref_mirror IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xref_cascode IREF vcas ref_mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xhalf_mirror half_mirror IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
xhalf_cascode half_cascode vcas half_mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6
* standard-Vt switch, fully off at 0 V gate with its source near ground
xhalf_switch IREF half_on half_cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODE BIAS
* One unit current through a long narrow diode sets vcas so that every mirror unit sees
* 0.19 to 0.32 V of drain voltage over the corners and both HALF levels
xvcas_mirror vcas_gate IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcas_load vcas_gate vcas_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcas_source vcas vcas_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcas_diode vcas vcas VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CHANNEL 0 OUTPUT
* Two units always feed IB (hold bias). The other four are steered to IB while ACTIVE is
* high and to VDD while it is low, so the mirror gate and cascode lines never see the
* change and the other channels are not kicked.
* Steering switches L 0.5 um for low leakage when open; 4 um keeps the cascode saturated
* down to 0.42 V on IB
xhold0_mirror hold0_mirror IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xhold0_cascode IB0 vcas hold0_mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xactive0_mirror active0_mirror IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xactive0_cascode active0_cascode vcas active0_mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xactive0_steer IB0 active0_on active0_cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xactive0_dump VDD active0_bar active0_cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CHANNEL 1 OUTPUT
xhold1_mirror hold1_mirror IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xhold1_cascode IB1 vcas hold1_mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xactive1_mirror active1_mirror IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xactive1_cascode active1_cascode vcas active1_mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xactive1_steer IB1 active1_on active1_cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xactive1_dump VDD active1_bar active1_cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CHANNEL 2 OUTPUT
xhold2_mirror hold2_mirror IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xhold2_cascode IB2 vcas hold2_mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xactive2_mirror active2_mirror IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xactive2_cascode active2_cascode vcas active2_mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xactive2_steer IB2 active2_on active2_cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xactive2_dump VDD active2_bar active2_cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VMID DIVIDER
* The six S3 clamps and the six mux clamps of idle channels return their open halves' leakage
* here, up to about 0.3 uA each at ff_hot, so the divider is kept low: res_high_po at 46 kOhm
* a side, 20 uA at tt, which holds VMID within about 10 mV. 3.6 pF gives an 80 ns time constant.
xvmid_upper VDD VMID VSS sky130_fd_pr__res_high_po w=0.35 l=50
xvmid_lower VMID VSS VSS sky130_fd_pr__res_high_po w=0.35 l=50
xvmid_cap0 VMID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xvmid_cap1 VMID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends gotsam_bias
