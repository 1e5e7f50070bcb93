# one power law for the hand value of an aged gate source
law = "power"
mechanism = "PBTI"
device = "nfet"
temperature_c = 125
tox_nm = 1.0

[parameters]
A = { value = 1.0, unit = "mV" }
m = { value = 2.0, unit = "1" }
n = { value = 0.25, unit = "1" }
