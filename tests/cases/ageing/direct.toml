# stated shifts in volts, one device above its type
temperature_c = 125
vdd_v = 1.8
age_s = 315576000

[shift_v]
nfet = 0.03

[shift_v.device]
X3 = 0.045
