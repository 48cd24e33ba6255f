.subckt gotsam_neutral_bias_output VDD VSS IREF VCAS ACTIVE IB

* ACTIVE DRIVER
* minimum inverters, about 1.5 fF on the logic line
xactive_in_n active_bar ACTIVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive_in_p active_bar ACTIVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xactive_out_n active_on active_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive_out_p active_on active_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HOLD AND ACTIVE UNITS
* A quarter of full bias in hold: at a third four channels take 1.56 mW at tt, and at a fifth
* the output common mode of a waiting channel falls far enough that the x half of S3 leaks
* 1.4 mV over the 1024 Hz hold at ff_hot in the worst of 8 mismatch samples. The quarter is 1.5
* of the reference's six units, built from the same 2 um unit, since units of 2.4 um gave a full
* bias up to 3 % high. A half unit is two units in series, which gives slightly less than half,
* so full bias comes out 1.0 to 1.5 % below that of the three-channel slice.
* One unit and a half always feed IB (hold bias), and four units and a half are steered to IB
* while ACTIVE is high and to VDD while it is low, so the mirror gate and cascode lines never
* see the change.
xhold_mirror hold_mirror IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_cascode IB VCAS hold_mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_half_upper hold_half IREF hold_half_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_half_lower hold_half_stack IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_half_cascode IB VCAS hold_half VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xactive_mirror active_mirror IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xactive_cascode active_cascode VCAS active_mirror VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xactive_half_upper active_half IREF active_half_stack VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xactive_half_lower active_half_stack IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xactive_half_cascode active_cascode VCAS active_half VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Steering switches L 0.5 um for low leakage when open; 4 um keeps the cascode saturated
* down to 0.42 V on IB
xactive_steer IB active_on active_cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xactive_dump VDD active_bar active_cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends gotsam_neutral_bias_output
