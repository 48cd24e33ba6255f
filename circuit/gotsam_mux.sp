.subckt gotsam_mux VDD VSS OUTP0 OUTN0 OUTP1 OUTN1 OUTP2 OUTN2 VMP VMN VMID SEL0 SEL1 SEL2

* SELECT 0 DRIVER
* Built as the channel switch drivers: an always-on pass gate stands in for the first
* inverter on the PMOS side, so both gate edges of the pair arrive together
xselect0_in_n select0_bar SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect0_in_p select0_bar SEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect0_pass_n SEL0 VDD select0_passed VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect0_pass_p SEL0 VSS select0_passed VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output stages sized for four switch gates and two clamp gates
xselect0_on_n select0_n select0_bar VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselect0_on_p select0_n select0_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselect0_off_n select0_p select0_passed VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xselect0_off_p select0_p select0_passed VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CHANNEL 0 T-SWITCHES
* An off native NMOS leaks nanoamps with its source near 0.5 V, and an idle channel's
* output common mode falls about 0.1 V at hold bias. A plain gate then loads VM with a current
* that changes whenever another channel changes bias, so each side is a T-switch whose middle
* node is clamped to VMID while it is open.
* 10 um a half, 0.55 kOhm in series at ss_cold
xselect0p_outer_n OUTP0 select0_n select0_midp VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect0p_outer_p OUTP0 select0_p select0_midp VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect0p_inner_n select0_midp select0_n VMP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect0p_inner_p select0_midp select0_p VMP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect0n_outer_n OUTN0 select0_n select0_midn VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect0n_outer_p OUTN0 select0_p select0_midn VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect0n_inner_n select0_midn select0_n VMN VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect0n_inner_p select0_midn select0_p VMN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1 um clamps: they carry only the outer half's leakage
xselect0p_clamp_n select0_midp select0_p VMID VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0p_clamp_p select0_midp select0_n VMID VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0n_clamp_n select0_midn select0_p VMID VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect0n_clamp_p select0_midn select0_n VMID VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SELECT 1 DRIVER
xselect1_in_n select1_bar SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect1_in_p select1_bar SEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect1_pass_n SEL1 VDD select1_passed VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect1_pass_p SEL1 VSS select1_passed VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect1_on_n select1_n select1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselect1_on_p select1_n select1_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselect1_off_n select1_p select1_passed VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xselect1_off_p select1_p select1_passed VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CHANNEL 1 T-SWITCHES
xselect1p_outer_n OUTP1 select1_n select1_midp VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect1p_outer_p OUTP1 select1_p select1_midp VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect1p_inner_n select1_midp select1_n VMP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect1p_inner_p select1_midp select1_p VMP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect1n_outer_n OUTN1 select1_n select1_midn VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect1n_outer_p OUTN1 select1_p select1_midn VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect1n_inner_n select1_midn select1_n VMN VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect1n_inner_p select1_midn select1_p VMN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect1p_clamp_n select1_midp select1_p VMID VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect1p_clamp_p select1_midp select1_n VMID VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect1n_clamp_n select1_midn select1_p VMID VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect1n_clamp_p select1_midn select1_n VMID VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SELECT 2 DRIVER
xselect2_in_n select2_bar SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect2_in_p select2_bar SEL2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect2_pass_n SEL2 VDD select2_passed VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselect2_pass_p SEL2 VSS select2_passed VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselect2_on_n select2_n select2_bar VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselect2_on_p select2_n select2_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselect2_off_n select2_p select2_passed VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xselect2_off_p select2_p select2_passed VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CHANNEL 2 T-SWITCHES
xselect2p_outer_n OUTP2 select2_n select2_midp VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect2p_outer_p OUTP2 select2_p select2_midp VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect2p_inner_n select2_midp select2_n VMP VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect2p_inner_p select2_midp select2_p VMP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect2n_outer_n OUTN2 select2_n select2_midn VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect2n_outer_p OUTN2 select2_p select2_midn VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect2n_inner_n select2_midn select2_n VMN VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect2n_inner_p select2_midn select2_p VMN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xselect2p_clamp_n select2_midp select2_p VMID VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect2p_clamp_p select2_midp select2_n VMID VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect2n_clamp_n select2_midn select2_p VMID VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect2n_clamp_p select2_midn select2_n VMID VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends gotsam_mux
