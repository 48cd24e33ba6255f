Gotsam supply rejection at 2.048 kHz in hold, from a transient run with a supply tone

.include ../circuit/gotsam.sp
.include modulator_load.sp
.include sources.sp

.param rate=0

* SUPPLY WITH A 10 MV TONE AND RATE
vvdd vdd 0 dc {vdd} ac 1 sin({vdd} 10m 2048)
vhalf half 0 {rate*vdd}

.include psrr_core.sp

* The same run gives the .ac figure first, for the comparison.
.control
ac lin 1 2048 2048
foreach channel 0 1 2
  let psrr = -db(v(xdut.outp$channel) - v(xdut.outn$channel))
  echo "channel $channel psrr_ac_db = $&psrr"
end

* three periods from the operating point, the last one analysed
tran 1u 1.46484375e-3 0 1u
* amplitude of the tone in the last period, from its sine and cosine parts
let phase = 2*pi*2048*time
foreach channel 0 1 2
  let output = v(xdut.outp$channel) - v(xdut.outn$channel)
  let sine = output * sin(phase)
  let cosine = output * cos(phase)
  meas tran sine_part integ sine from=0.9765625e-3 to=1.46484375e-3
  meas tran cosine_part integ cosine from=0.9765625e-3 to=1.46484375e-3
  let amplitude = 2*2048*sqrt(sine_part^2 + cosine_part^2)
  let psrr = 20*log10(10e-3/amplitude)
  echo "channel $channel psrr_transient_db = $&psrr"
end
.endc

.end
