reference_temperature = "26.85 C"

[nmos]
width = "0.2 um"
length = "10 um"
threshold = "0.40 V"
threshold_tc = "-1.0 mV/K"
mobility_exponent = -2.0
transconductance = "300 uA/V2"

[pmos]
width = "0.5 um"
length = "10 um"
threshold = "-450 mV"
threshold_tc = "+1.0 mV/K"
mobility_exponent = -2
transconductance = "100 uA/V2"

[rhigh]
width = "0.5 um"
length = "40 um"
unit_resistance = "100 kohm"
tc1 = "-2300 ppm/K"

[rppd]
width = "0.5 um"
length = "100 um"
unit_resistance = "50 kohm"
tc1 = "0 ppm/K"
