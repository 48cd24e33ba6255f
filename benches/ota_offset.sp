Gotsam OTA offset of one channel in sample, by operating point

.include ../circuit/gotsam_channel.sp
.include ../circuit/gotsam_bias.sp
.include ../circuit/gotsam_bias_output.sp
.include ../circuit/gotsam_mux_input.sp
.include modulator_load.sp
.include sources.sp

.param rate=0

* SUPPLY, REFERENCE AND RATE
vvdd vdd 0 {vdd}
xiref vdd iref gotsam_iref_source
vhalf half 0 {rate*vdd}
vcm vcm 0 0.9

* SAMPLE WITH S3 CLOSED, CMFB OPEN, FULL BIAS
vsample sample 0 {vdd}
vfeedback feedback 0 {vdd}
vhold hold 0 0
vrefresh refresh 0 0
vtransfer transfer 0 0
vactive0 active0 0 {vdd}
vactive1 active1 0 {vdd}
vactive2 active2 0 {vdd}
vsel0 sel0 0 0

* INPUTS AT THE COMMON MODE
vsp sp 0 0.9
vsn sn 0 0.9
rsp sp inp 1k
rsn sn inn 1k

.include channel_core.sp

* BENCH-ONLY DC PATH FOR CMC
* With the CMFB switches open, CMC connects only to capacitors and gates. It is servoed through
* 1 GOhm to the level that puts the output common mode on the input common mode.
bsense ocm 0 v = 0.5*(v(outp) + v(outn)) - 0.5*(v(inp) + v(inn))
bservo servo 0 v = v(xdut.vbn) + 30*v(ocm)
rservo servo xdut.cmc 1G

.control
op
* no figure unless the servo holds the output common mode, so a lost operating point fails the run
let ocm = v(ocm)
if abs(ocm) > 0.01
  echo "Error: output common mode is $&ocm V from the input common mode"
else
  let offset = (v(outp) - v(outn)) * 1e3
  echo "offset_mv = $&offset"
end
.endc

.end
