[target]
trip = "1.0 V"
tap = "0.36 V"
reference_temperature = "300 K"

[ndiv]
gate_total = "4 Mohm"
hysteresis_share = "4 %"
m1_width = "0.2 um"
m1_length = "10 um"

[pdiv]
gate_total = "4000 kohm"
m2_width = "0.5 um"
m2_length = "10 um"

[units]
rhigh_width = "0.5 um"
rhigh_length = "40 um"
rppd_width = "0.5 um"
rppd_length = "100 um"
