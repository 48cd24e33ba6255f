* GOTSAM ANALOG CORE WITH THE NEUTRAL CHANNEL

.include gotsam_channel.sp
.include gotsam_bias.sp
.include gotsam_neutral_bias_output.sp
.include gotsam_mux_input.sp

.subckt gotsam_neutral VDD VSS INP0 INN0 INP1 INN1 INP2 INN2 INP3 INN3 VMP VMN IREF
+ SAMPLE FEEDBACK HOLD SEL0 SEL1 SEL2 SEL3 ACTIVE0 ACTIVE1 ACTIVE2 ACTIVE3 REFRESH TRANSFER HALF

* channels
xchannel0 VDD VSS INP0 INN0 OUTP0 OUTN0 IB0 VMID sample0 feedback0 hold0 refresh0 transfer0 gotsam_channel
xchannel1 VDD VSS INP1 INN1 OUTP1 OUTN1 IB1 VMID sample1 feedback1 hold1 refresh1 transfer1 gotsam_channel
xchannel2 VDD VSS INP2 INN2 OUTP2 OUTN2 IB2 VMID sample2 feedback2 hold2 refresh2 transfer2 gotsam_channel
xchannel3 VDD VSS INP3 INN3 OUTP3 OUTN3 IB3 VMID sample3 feedback3 hold3 refresh3 transfer3 gotsam_channel

* bias and its output slices
xbias VDD VSS IREF HALF vcas VMID gotsam_bias
xbias_output0 VDD VSS IREF vcas ACTIVE0 IB0 gotsam_neutral_bias_output
xbias_output1 VDD VSS IREF vcas ACTIVE1 IB1 gotsam_neutral_bias_output
xbias_output2 VDD VSS IREF vcas ACTIVE2 IB2 gotsam_neutral_bias_output
xbias_output3 VDD VSS IREF vcas ACTIVE3 IB3 gotsam_neutral_bias_output

* mux slices
xmux_input0 VDD VSS OUTP0 OUTN0 VMP VMN VMID SEL0 gotsam_mux_input
xmux_input1 VDD VSS OUTP1 OUTN1 VMP VMN VMID SEL1 gotsam_mux_input
xmux_input2 VDD VSS OUTP2 OUTN2 VMP VMN VMID SEL2 gotsam_mux_input
xmux_input3 VDD VSS OUTP3 OUTN3 VMP VMN VMID SEL3 gotsam_mux_input

xwires VSS OUTP0 OUTN0 OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 VMP VMN IB0 IB1 IB2 IB3 VMID
+ SAMPLE FEEDBACK HOLD REFRESH TRANSFER
+ sample0 feedback0 hold0 refresh0 transfer0 sample1 feedback1 hold1 refresh1 transfer1
+ sample2 feedback2 hold2 refresh2 transfer2 sample3 feedback3 hold3 refresh3 transfer3
+ gotsam_neutral_wires

.ends gotsam_neutral

* ESTIMATED WIRE LOADS

* Parasitics of the routes between blocks, from a floorplan with the four channels in a row
* (about 150 um pitch), the mux between channels 1 and 2, and the bias block and the sequencer
* at the channel 0 end. They are estimates of metal, not circuit elements, and leave when the
* top level is drawn.
.subckt gotsam_neutral_wires VSS OUTP0 OUTN0 OUTP1 OUTN1 OUTP2 OUTN2 OUTP3 OUTN3 VMP VMN
+ IB0 IB1 IB2 IB3 VMID
+ SAMPLE FEEDBACK HOLD REFRESH TRANSFER
+ SAMPLE0 FEEDBACK0 HOLD0 REFRESH0 TRANSFER0 SAMPLE1 FEEDBACK1 HOLD1 REFRESH1 TRANSFER1
+ SAMPLE2 FEEDBACK2 HOLD2 REFRESH2 TRANSFER2 SAMPLE3 FEEDBACK3 HOLD3 REFRESH3 TRANSFER3

* channel outputs to the mux, 75 to 225 um of metal 2
cwop0 OUTP0 VSS 45f
cwon0 OUTN0 VSS 45f
cwop1 OUTP1 VSS 15f
cwon1 OUTN1 VSS 15f
cwop2 OUTP2 VSS 15f
cwon2 OUTN2 VSS 15f
cwop3 OUTP3 VSS 45f
cwon3 OUTN3 VSS 45f

* mux to the modulator
cwvmp VMP VSS 40f
cwvmn VMN VSS 40f

* bias lines from one end, up to 600 um
cwib0 IB0 VSS 20f
cwib1 IB1 VSS 40f
cwib2 IB2 VSS 60f
cwib3 IB3 VSS 80f
cwvmid VMID VSS 80f

* phase lines along the channels
xsampleline SAMPLE SAMPLE0 SAMPLE1 SAMPLE2 SAMPLE3 VSS gotsam_neutral_phase_line
xfeedbackline FEEDBACK FEEDBACK0 FEEDBACK1 FEEDBACK2 FEEDBACK3 VSS gotsam_neutral_phase_line
xholdline HOLD HOLD0 HOLD1 HOLD2 HOLD3 VSS gotsam_neutral_phase_line
xrefreshline REFRESH REFRESH0 REFRESH1 REFRESH2 REFRESH3 VSS gotsam_neutral_phase_line
xtransferline TRANSFER TRANSFER0 TRANSFER1 TRANSFER2 TRANSFER3 VSS gotsam_neutral_phase_line
.ends gotsam_neutral_wires

* One phase line of 0.5 um metal 2 from the sequencer past the four channels: 50 um to the
* channel 0 tap, then 150 um to each next tap, 0.12 fF/um lumped at the taps
.subckt gotsam_neutral_phase_line START TAP0 TAP1 TAP2 TAP3 VSS
rlead START TAP0 sky130_fd_pr__res_generic_m2 w=0.5 l=50
rspan1 TAP0 TAP1 sky130_fd_pr__res_generic_m2 w=0.5 l=150
rspan2 TAP1 TAP2 sky130_fd_pr__res_generic_m2 w=0.5 l=150
rspan3 TAP2 TAP3 sky130_fd_pr__res_generic_m2 w=0.5 l=150
ctap0 TAP0 VSS 15f
ctap1 TAP1 VSS 18f
ctap2 TAP2 VSS 18f
ctap3 TAP3 VSS 9f
.ends gotsam_neutral_phase_line
