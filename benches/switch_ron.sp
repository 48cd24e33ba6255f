Switch on-resistance over the signal range
.include ../circuit/gotsam_switches.sp
.include ../circuit/gotsam_mux_input.sp

* SUPPLY AND SWEPT NODE
* Every node that is not measured sits at the swept level, so the open switches carry
* no current and each test current flows through one closed switch only.
vsupply vdd 0 {vdd}
vsweep level 0 0.9

* S1 CLOSED
xinput vdd 0 level level input_bp input_bn level level level level level vdd 0 0 gotsam_switches
iinput_p input_bp 0 10u
iinput_n input_bn 0 10u

* S2 AND CLAMP CLOSED
xhold vdd 0 level level level level level level hold_outp hold_outn level 0 0 vdd gotsam_switches
ihold_p hold_outp 0 10u
ihold_n hold_outn 0 10u

* S3 CLOSED
xfeedback vdd 0 level level level level feedback_xp feedback_xn level level level 0 vdd 0 gotsam_switches
ifeedback_p feedback_xp 0 10u
ifeedback_n feedback_xn 0 10u

* MUX, EACH CHANNEL IN TURN
xselect0_input0 vdd 0 level level select0_vmp select0_vmn level vdd gotsam_mux_input
xselect0_input1 vdd 0 level level select0_vmp select0_vmn level 0 gotsam_mux_input
xselect0_input2 vdd 0 level level select0_vmp select0_vmn level 0 gotsam_mux_input
iselect0_p select0_vmp 0 10u
iselect0_n select0_vmn 0 10u
xselect1_input0 vdd 0 level level select1_vmp select1_vmn level 0 gotsam_mux_input
xselect1_input1 vdd 0 level level select1_vmp select1_vmn level vdd gotsam_mux_input
xselect1_input2 vdd 0 level level select1_vmp select1_vmn level 0 gotsam_mux_input
iselect1_p select1_vmp 0 10u
iselect1_n select1_vmn 0 10u
xselect2_input0 vdd 0 level level select2_vmp select2_vmn level 0 gotsam_mux_input
xselect2_input1 vdd 0 level level select2_vmp select2_vmn level 0 gotsam_mux_input
xselect2_input2 vdd 0 level level select2_vmp select2_vmn level vdd gotsam_mux_input
iselect2_p select2_vmp 0 10u
iselect2_n select2_vmn 0 10u

.control
set num_threads=1
save level input_bp input_bn hold_outp hold_outn feedback_xp feedback_xn
+ select0_vmp select0_vmn select1_vmp select1_vmn select2_vmp select2_vmn
dc vsweep 0.5 1.3 0.01

* RESISTANCE FROM THE DROP AT 10 uA
* The larger of two drops a and b is (a + b + abs(a - b)) / 2.
let drop_p = v(level) - v(input_bp)
let drop_n = v(level) - v(input_bn)
let s1 = (vecmax(drop_p) + vecmax(drop_n) + abs(vecmax(drop_p) - vecmax(drop_n))) / 2 / 10u
let drop_p = v(level) - v(hold_outp)
let drop_n = v(level) - v(hold_outn)
let s2 = (vecmax(drop_p) + vecmax(drop_n) + abs(vecmax(drop_p) - vecmax(drop_n))) / 2 / 10u
let drop_p = v(level) - v(feedback_xp)
let drop_n = v(level) - v(feedback_xn)
let s3 = (vecmax(drop_p) + vecmax(drop_n) + abs(vecmax(drop_p) - vecmax(drop_n))) / 2 / 10u
let mux = 0
foreach channel 0 1 2
  let drop_p = v(level) - v(select{$channel}_vmp)
  let drop_n = v(level) - v(select{$channel}_vmn)
  let worst = (vecmax(drop_p) + vecmax(drop_n) + abs(vecmax(drop_p) - vecmax(drop_n))) / 2 / 10u
  let mux = (mux + worst + abs(mux - worst)) / 2
end

echo s1_ron_ohm = $&s1
echo s2_ron_ohm = $&s2
echo s3_ron_ohm = $&s3
echo mux_ron_ohm = $&mux
.endc

.end
