* transistors of the nokit library
*
* the standard nFET
.subckt nokit_nfet d g s b mult=1
.param l = 1 w = 1
+ swx_vth = {sw_vth0_nokit_nfet}
Mnokit_nfet d g s b nokit_nfet_model l = {l} w = {w}
+ delvto = {swx_vth}
.model nokit_nfet_model.0 nmos level = 54 toxe = 4.1e-09
.ends nokit_nfet

* an isolated nFET, whose isolation diode is a subcircuit of this file
.subckt nokit_nfet_iso d g s b sub mult=1
.param l = 1 w = 1
Xbase d g s b nokit_nfet l = {l} w = {w}
xdiode sub b nokit_isolation area = {w*l} perim = {2*(w+l)}
.ends nokit_nfet_iso

.subckt nokit_isolation a c area=1 perim=1
Dnokit a c nokit_isolation_model area = {area}
.model nokit_isolation_model d is = 1e-15
.ends nokit_isolation

* the pFET, whose well diode is in the diode file
.subckt  nokit_pfet  d g s b  mult=1
+ 
.param l = 1 w = 1
Mnokit_pfet d g s b nokit_pfet_model l = {l} w = {w}
xwell b s nokit_well_diode area = {w}
.model nokit_pfet_model.0 pmos level = 54 toxe = 4.23e-09
.ends nokit_pfet

.subckt nokit_esd d g s b
Mnokit_esd d g s b nokit_nfet_model l = 1 w = 1
.ends nokit_esd

* a device that calls a subcircuit no file of the library holds
.subckt nokit_broken d g s b
xmissing d g s b nokit_absent
.ends nokit_broken
