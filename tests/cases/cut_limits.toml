kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "error"
figure = "bench.error_mv"
max = 1.0
unit = "mV"
at = {rate = [0, 1]}

[[spec]]
name = "error_typical"
figure = "bench.error_mv"
max = 0.5
unit = "mV"
corners = ["tt"]
at = {rate = 1}

[[spec]]
name = "droop_4096"
figure = "droop.droop_mv"
max = 0.3
unit = "mV"
at = {temp = 105, rate = 0}

[[spec]]
name = "droop_1024"
figure = "droop.droop_mv"
max = 1.2
unit = "mV"
at = {temp = 105, rate = 1}

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 60
unit = "dB"

[[spec]]
name = "error_stretch"
figure = "bench.error_mv"
max = 0.01
unit = "mV"
stretch = true

[[spec]]
name = "slack"
figure = "command.slack_ns"
min = 0
unit = "ns"
