# use for the hand value of an aged gate source
temperature_c = 125
vdd_v = 1.8
age_s = 1.0e4
frequency_hz = 1.0e7
frequency_reason = "a round frequency; the power law keeps its whole shift under AC, so the value does not matter"

[probability]
default = 0.5
