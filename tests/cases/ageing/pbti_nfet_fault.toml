# a PBTI card for the pbti_on_pfet fault: m = 0 keeps the overdrive out of the hand value, so the nor2_1
# nFETs (duty 0.5) carry 4.3 mV * (0.5 * 1e4 s)^0.25 * 4.148 = 0.150 V under the use of hand.toml
law = "power"
mechanism = "PBTI"
device = "nfet"
temperature_c = 125
tox_nm = 1.0

[parameters]
A = { value = 4.3, unit = "mV" }
m = { value = 0.0, unit = "1" }
n = { value = 0.25, unit = "1" }
