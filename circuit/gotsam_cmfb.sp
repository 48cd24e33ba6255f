.subckt gotsam_cmfb VDD VSS OUTP OUTN CMC VBN INP INN REFRESH TRANSFER

* GATE DRIVERS
xrefresh_inv_n refresh_b REFRESH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrefresh_inv_p refresh_b REFRESH VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrefresh_buf_n refresh_t refresh_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrefresh_buf_p refresh_t refresh_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtransfer_inv_n transfer_b TRANSFER VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtransfer_inv_p transfer_b TRANSFER VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtransfer_buf_n transfer_t transfer_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtransfer_buf_p transfer_t transfer_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* FIXED CAPACITORS
* 0.1 pF each. They and the refresh pair load the outputs in every modulator phase, which slows half-bias
* settling when hot, so they are kept small. CMC then follows about two thirds of an output common-mode step.
xfixed_p CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=5
xfixed_n CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=5

* REFRESH CAPACITORS
* equal to the fixed ones, so each refresh halves the common-mode error
xstore_p store_top_p store_bot_p sky130_fd_pr__cap_mim_m3_1 w=10 l=5
xstore_n store_top_n store_bot_n sky130_fd_pr__cap_mim_m3_1 w=10 l=5

* REFRESH SWITCHES
* mid-rail transmission gates, at most 3.4 kOhm against 0.1 pF
xin_p_n INP refresh_t store_bot_p VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_p_p INP refresh_b store_bot_p VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_n_n INN refresh_t store_bot_n VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_n_p INN refresh_b store_bot_n VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum lvt NMOS at the VBN level keeps the injected charge small
xref_p VBN refresh_t store_top_p VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_n VBN refresh_t store_top_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRANSFER SWITCHES
xout_p_n OUTP transfer_t store_bot_p VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p_p OUTP transfer_b store_bot_p VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n_n OUTN transfer_t store_bot_n VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_n_p OUTN transfer_b store_bot_n VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmc_p CMC transfer_t store_top_p VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmc_n CMC transfer_t store_top_n VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gotsam_cmfb
