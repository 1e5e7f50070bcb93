# a shift that outgrows a small overdrive; with m below n the overdrive reaches zero in finite time
law = "power"
mechanism = "PBTI"
device = "nfet"
temperature_c = 125
tox_nm = 1.0

[parameters]
A = { value = 1.0, unit = "V" }
m = { value = 0.1, unit = "1" }
n = { value = 0.25, unit = "1" }
