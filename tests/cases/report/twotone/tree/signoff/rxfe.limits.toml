[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"

[[spec]]
name = "iip3_stretch"
figure = "model.iip3_dbm"
min = -6
unit = "dBm"
stretch = true
