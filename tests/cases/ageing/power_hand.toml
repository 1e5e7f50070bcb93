# one power law with round numbers for hand calculation
law = "power"
mechanism = "PBTI"
device = "nfet"
temperature_c = 125
tox_nm = 1.0

[parameters]
A = { value = 2.0, unit = "mV" }
m = { value = 3.0, unit = "1" }
n = { value = 0.25, unit = "1" }
