* diodes of the nokit library
.subckt nokit_well_diode a c area=1
Dwell a c nokit_well_model area = {area}
.model nokit_well_model d is = 1e-16
.ends nokit_well_diode
