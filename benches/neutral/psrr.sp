Gotsam neutral supply rejection at 2.048 kHz in hold

.include ../../circuit/gotsam_neutral.sp
.include ../modulator_load.sp
.include ../sources.sp

.param rate=0

* SUPPLY WITH THE TEST TONE AND RATE
vvdd vdd 0 dc {vdd} ac 1
vhalf half 0 {rate*vdd}

.include psrr_core.sp

.control
op
foreach channel 0 1 2 3
  let ocm = v(ocm$channel)
  let odm = v(xdut.outp$channel) - v(xdut.outn$channel)
  echo "channel $channel operating point: output common mode $&ocm V from the input, output $&odm V"
  if abs(ocm) > 0.01
    echo "Error: channel $channel output common mode is $&ocm V from the input common mode"
  end
end

ac lin 1 2048 2048
foreach channel 0 1 2 3
  let psrr = -db(v(xdut.outp$channel) - v(xdut.outn$channel))
  echo "psrr_db = $&psrr"
end
.endc

.end
