law = "power"
mechanism = "PBTI"
device = "nfet"
temperature_c = 125
tox_nm = 1.0

[parameters]
A = { value = 1.5, unit = "mV" }
m = { value = 4.0, unit = "1" }
n = { value = 0.15, unit = "1" }
