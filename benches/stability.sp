Gotsam loop margins of one channel, differential and common mode

.include ../circuit/gotsam.sp
.include modulator_load.sp
.include sources.sp

.param rate=0

* The channel is built here from its blocks, so that probes can break its loops at the OTA
* inputs (differential) and at CMC (common mode). Each probe is a series voltage (return side
* first) and a current into the OTA side, both zero at DC.

* SUPPLY, REFERENCE AND RATE
vvdd vdd 0 {vdd}
xiref vdd iref gotsam_iref_source
vhalf half 0 {rate*vdd}
vcm vcm 0 0.9

* PHASES, SET FROM .CONTROL BY 0 OR 1
esample sample 0 csample 0 {vdd}
efeedback feedback 0 cfeedback 0 {vdd}
ehold hold 0 chold 0 {vdd}
erefresh refresh 0 crefresh 0 {vdd}
etransfer transfer 0 ctransfer 0 {vdd}
ephi1 phi1 0 cphi1 0 {vdd}
ephi2 phi2 0 cphi2 0 {vdd}
vcsample csample 0 1
vcfeedback cfeedback 0 1
vchold chold 0 0
vcrefresh crefresh 0 0
vctransfer ctransfer 0 1
vcphi1 cphi1 0 0
vcphi2 cphi2 0 1
esel sel0 0 csel 0 {vdd}
vcsel csel 0 1

* INPUTS, SET FROM .CONTROL, 1 KOHM SOURCES
vsp sp 0 1.2
vsn sn 0 0.6
rsp sp inp 1k
rsn sn inn 1k

* CHANNEL FROM ITS BLOCKS
xswitches vdd 0 inp inn bp bn xps xns outp outn vmid sample feedback hold gotsam_switches
xota vdd 0 xpo xno outp outn cmco vbn ib gotsam_ota
xcmfb vdd 0 outp outn cmcf vbn inp inn refresh transfer gotsam_cmfb
xhold xps bp xns bn gotsam_hold_pair

* BIAS, MUX AND MODULATOR
xbias vdd 0 iref half vcas vmid gotsam_bias
xbias_output0 vdd 0 iref vcas hi ib gotsam_bias_output
xbias_output1 vdd 0 iref vcas hi ib1 gotsam_bias_output
xbias_output2 vdd 0 iref vcas hi ib2 gotsam_bias_output
vactive hi 0 {vdd}
rib1 ib1 vdd 100k
rib2 ib2 vdd 100k
xmux_input0 vdd 0 outp outn vmp vmn vmid sel0 gotsam_mux_input
xmux_input1 vdd 0 vcm vcm vmp vmn vmid 0 gotsam_mux_input
xmux_input2 vdd 0 vcm vcm vmp vmn vmid 0 gotsam_mux_input
xload vdd 0 vmp vmn vcm phi1 phi2 gotsam_modulator_load

* PROBES
edmp xps xpo dmv 0 0.5
edmn xns xno dmv 0 -0.5
gdmp 0 xpo dmi 0 0.5
gdmn 0 xno dmi 0 -0.5
ecm cmcf cmco cmv 0 1
gcm 0 cmco cmi 0 1
vdmv dmv 0 dc 0 ac 0
vdmi dmi 0 dc 0 ac 0
vcmv cmv 0 dc 0 ac 0
vcmi cmi 0 dc 0 ac 0

* BENCH-ONLY DC PATHS
* In hold, X and CMC connect only to capacitors and gates. Each output reaches its X through
* 1 GOhm and the held value, and CMC is servoed through 100 GOhm to the level that puts the output
* common mode on the input common mode. The servo senses through a 1 MOhm, 1 F filter, so it
* acts at DC alone. VM floats while the mux is open, so it is tied to VCM through 1 GOhm.
* The CMFB capacitors are 0.1 pF, 160 GOhm each at 10 Hz, so a 1 GOhm servo path would hold CMC
* at the bottom of the sweep and open the common-mode loop there. The servo gain of 3000 keeps
* the output common mode within 1 mV through 100 GOhm, as in the noise bench of the model.
vheldp heldp outp -0.3
vheldn heldn outn 0.3
rdcp heldp xps 1G
rdcn heldn xns 1G
bsense ocm 0 v = 0.5*(v(outp) + v(outn)) - 0.5*(v(inp) + v(inn))
rsense ocm ocmf 1meg
csense ocmf 0 1
bservo servo 0 v = v(vbn) + 3000*v(ocmf)
rservo servo cmco 100G
rvmp vmp vcm 1G
rvmn vmn vcm 1G

.control
set wr_singlescale
set wr_vecnames

* configurations: sample with the CMFB in transfer or in refresh, hold without and with the
* modulator capacitor, and hold with the mux open at -full scale, zero and +full scale
compose csamples values 1 1 0 0 0 0 0
compose cholds values 0 0 1 1 1 1 1
compose crefreshes values 0 1 0 0 0 0 0
compose cloads values 0 0 0 1 0 0 0
compose cselects values 1 1 1 1 0 0 0
* compose reads a minus sign between values as a subtraction, so -full scale is set afterwards
compose clevels values 0.6 0.6 0.6 0.6 0 0 0.6
let clevels[4] = -0.6
let index = 0

foreach config sample_transfer sample_refresh hold_open hold_load hold_mux_open_minus hold_mux_open_zero hold_mux_open_plus
  let value = csamples[index]
  alter vcsample dc = $&value
  alter vcfeedback dc = $&value
  let value = cholds[index]
  alter vchold dc = $&value
  let value = crefreshes[index]
  alter vcrefresh dc = $&value
  let value = 1 - crefreshes[index]
  alter vctransfer dc = $&value
  let value = cloads[index]
  alter vcphi1 dc = $&value
  let value = 1 - cloads[index]
  alter vcphi2 dc = $&value
  let value = cselects[index]
  alter vcsel dc = $&value
  let value = 0.9 + clevels[index]/2
  alter vsp dc = $&value
  let value = 0.9 - clevels[index]/2
  alter vsn dc = $&value
  let value = -clevels[index]/2
  alter vheldp dc = $&value
  let value = clevels[index]/2
  alter vheldn dc = $&value

  op
  let ocm = 0.5*(v(outp) + v(outn)) - 0.5*(v(inp) + v(inn))
  let odm = v(outp) - v(outn)
  echo "$config operating point: output common mode $&ocm V from the input, output $&odm V, cmc $&v(cmco) V, vbn $&v(vbn) V"
  if abs(ocm) > 0.01
    echo "Error: in $config the output common mode is $&ocm V from the input common mode"
  end

  alter vdmv ac = 1
  ac dec 40 10 10g
  let re = real(v(xpo) - v(xno))
  let im = imag(v(xpo) - v(xno))
  wrdata dm-{$config}-v.dat re im
  alter vdmv ac = 0
  alter vdmi ac = 1
  ac dec 40 10 10g
  let re = real(i(edmp) - i(edmn))
  let im = imag(i(edmp) - i(edmn))
  wrdata dm-{$config}-i.dat re im
  alter vdmi ac = 0

  alter vcmv ac = 1
  ac dec 40 10 10g
  let re = real(v(cmco))
  let im = imag(v(cmco))
  wrdata cm-{$config}-v.dat re im
  alter vcmv ac = 0
  alter vcmi ac = 1
  ac dec 40 10 10g
  let re = real(i(ecm))
  let im = imag(i(ecm))
  wrdata cm-{$config}-i.dat re im
  alter vcmi ac = 0

  let index = index + 1
end
.endc

.end
