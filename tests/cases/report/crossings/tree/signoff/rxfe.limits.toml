# rows for the report tests, typed from the locked limits
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "slow_cold"
process = "ss"

[[spec]]
name = "nf"
figure = "lna.nf_db"
max = 5.0
unit = "dB"

[[spec]]
name = "s11"
figure = "lna.s11_db"
max = -7
unit = "dB"

[[spec]]
name = "offset"
figure = "cal.offset_mv"
min = -12
max = 12   # both sides
unit = "mV"
samples = 3
corners = ["slow_cold", "slow_hot"]

[[spec]]
name = "search_time"
figure = "cal.search_ns"
max = 250
unit = "ns"
