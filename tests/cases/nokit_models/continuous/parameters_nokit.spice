* parameters of the nokit devices
.param sw_vth0_nokit_nfet = 0 sw_vth0_nokit_pfet = 0
