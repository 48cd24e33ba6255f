.subckt gotsam_mux_input VDD VSS OUTP OUTN VMP VMN VMID SEL

* DRIVER
* Built as the channel switch drivers: an always-on pass gate stands in for the first
* inverter on the PMOS side, so both gate edges of the pair arrive together
xselect_in_n select_bar SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect_in_p select_bar SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect_pass_n SEL VDD select_passed VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect_pass_p SEL VSS select_passed VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output stages sized for four switch gates and two clamp gates
xselect_on_n select_n select_bar VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselect_on_p select_n select_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselect_off_n select_p select_passed VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xselect_off_p select_p select_passed VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* T-SWITCHES
* An off native NMOS leaks nanoamps with its source near 0.5 V, and an idle channel's
* output common mode falls about 0.1 V at hold bias. A plain gate then loads VM with a current
* that changes whenever another channel changes bias, so each side is a T-switch whose middle
* node is clamped to VMID while it is open.
* 10 um a half, 0.55 kOhm in series at ss_cold
xselectp_outer_n OUTP select_n select_midp VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselectp_outer_p OUTP select_p select_midp VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselectp_inner_n select_midp select_n VMP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselectp_inner_p select_midp select_p VMP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselectn_outer_n OUTN select_n select_midn VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselectn_outer_p OUTN select_p select_midn VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselectn_inner_n select_midn select_n VMN VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselectn_inner_p select_midn select_p VMN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1 um clamps: they carry only the outer half's leakage
xselectp_clamp_n select_midp select_p VMID VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselectp_clamp_p select_midp select_n VMID VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselectn_clamp_n select_midn select_p VMID VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselectn_clamp_p select_midn select_n VMID VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gotsam_mux_input
