.subckt gotsam_switches VDD VSS INP INN BP BN XP XN OUTP OUTN VMID SAMPLE FEEDBACK HOLD

* SAMPLE DRIVER
* Each NMOS gate line is two inverters from its input and each PMOS gate line an always-on
* pass gate and one inverter, so the two edges of a gate pair cross mid-supply within 30 ps.
* Minimum input stage, 6 fF on the sequencer line
xsample_in_n sample_bar SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_in_p sample_bar SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsample_pass_n SAMPLE VDD sample_passed VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsample_pass_p SAMPLE VSS sample_passed VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output stages sized against the switch gate load
xsample_on_n sample_n sample_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsample_on_p sample_n sample_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsample_off_n sample_p sample_passed VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsample_off_p sample_p sample_passed VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* FEEDBACK DRIVER
xfeedback_in_n feedback_bar FEEDBACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedback_in_p feedback_bar FEEDBACK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfeedback_pass_n FEEDBACK VDD feedback_passed VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedback_pass_p FEEDBACK VSS feedback_passed VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfeedback_on_n feedback_n feedback_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xfeedback_on_p feedback_n feedback_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeedback_off_n feedback_p feedback_passed VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xfeedback_off_p feedback_p feedback_passed VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* HOLD DRIVER
xhold_in_n hold_bar HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_in_p hold_bar HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_pass_n HOLD VDD hold_passed VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_pass_p HOLD VSS hold_passed VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_on_n hold_n hold_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhold_on_p hold_n hold_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_off_n hold_p hold_passed VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xhold_off_p hold_p hold_passed VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* S1 INPUT SWITCHES
* Native NMOS with LVT PMOS: standard-Vt gates are cut off near 0.9 V at ss_cold.
* A native NMOS is not fully off at 0 V gate (about 2 nA per um at ff_hot with a terminal
* at 0.6 V), which is harmless on driven nodes; x is guarded by the clamped T-switch.
* 3 um: 1.0 kOhm at ss_cold
xs1p_n INP sample_n BP VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1p_p INP sample_p BP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1n_n INN sample_n BN VSS sky130_fd_pr__nfet_03v3_nvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1n_p INN sample_p BN VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* S2 HOLD SWITCHES
* 4 um: 0.7 kOhm at ss_cold. Its pole with the capacitance that X presents through the hold pair
* lies near the hold ring, but 8 um moved that ring at ss_cold only from 180 to 200 MHz and its
* damping from 0.598 to 0.613 (schematic), so 4 um stays
xs2p_n BP hold_n OUTP VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p_p BP hold_p OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n_n BN hold_n OUTN VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n_p BN hold_p OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S3 FEEDBACK T-SWITCHES
* 4 um output half, 0.7 kOhm at ss_cold
xs3ap_n OUTP feedback_n midp VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3ap_p OUTP feedback_p midp VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3an_n OUTN feedback_n midn VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3an_p OUTN feedback_p midn VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Keep the x half small, since half of its channel charge lands on x when FEEDBACK
* falls; 2 um puts the pair at 2.2 kOhm at ss_cold and about -1.8 fC on each side
xs3bp_n midp feedback_n XP VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3bp_p midp feedback_p XP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3bn_n midn feedback_n XN VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3bn_p midn feedback_p XN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIDDLE NODE CLAMPS
* Holding each middle node at VMID leaves only VMID against the input common mode, under
* 0.1 V, across the x half in hold, so its leakage stays small and does not follow the held signal
* 1 um: only leakage and the middle node's charge pass here
xclampp_n midp hold_n VMID VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampp_p midp hold_p VMID VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampn_n midn hold_n VMID VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampn_p midn hold_p VMID VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gotsam_switches
