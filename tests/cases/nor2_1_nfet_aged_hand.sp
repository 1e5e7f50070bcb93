* nor2_1 A rise to Y fall at 125 C with both nFETs aged by 0.150 V, gate sources placed by hand
* the test puts the models path in place of @models@; the subcircuit is the extracted nor2_1 of clockwear extract
.lib "@models@" tt

.subckt nor2_1_hand A B VGND VNB VPB VPWR Y
X0 VPWR A a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.105 ps=1.21 w=1 l=0.15
X1 VGND gate_x1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 a_109_297# B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.105 pd=1.21 as=0.26 ps=2.52 w=1 l=0.15
X3 Y gate_x3 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
* a slower nFET sees its gate 0.150 V below the driving net
vshift_x1 gate_x1 A -0.150
vshift_x3 gate_x3 B -0.150
C0 A B 0.05841f
C1 A VGND 0.05098f
C2 A VNB 0.11585f
C3 A VPB 0.04146f
C4 A VPWR 0.05789f
C5 A Y 0.04707f
C6 B VGND 0.04768f
C7 B VNB 0.10959f
C8 B VPB 0.0367f
C9 B VPWR 0.0166f
C10 B Y 0.08765f
C11 VGND VNB 0.26093f
C12 VGND VPWR 0.03144f
C13 VGND Y 0.15455f
C14 VGND a_109_297# 0.00128f
C15 VGND VPB 0.00456f
C16 VNB VPB 0.33898f
C17 VNB VPWR 0.2048f
C18 VNB Y 0.06051f
C19 VPB VPWR 0.0536f
C20 VPB Y 0.01392f
C21 VPWR Y 0.09969f
C22 VPWR a_109_297# 0.01162f
C23 Y a_109_297# 0.01129f
.ends

.temp 125
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
vpwr VPWR 0 1.8
vpb VPB 0 1.8
vgnd VGND 0 0
vnb VNB 0 0
* 0.2 ns from 20% to 80% is a full swing of 0.2 / 0.6 ns
va A 0 pwl(0 0 0.05n 0 0.383333n 1.8)
vb B 0 0
cy Y 0 0.01p
xdut A B VGND VNB VPB VPWR Y nor2_1_hand

.control
set num_threads=1
tran 4p 2n
meas tran delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
echo "hand aged delay=$&delay"
alter @v.xdut.vshift_x1[dc] = 0
alter @v.xdut.vshift_x3[dc] = 0
tran 4p 2n
meas tran delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
echo "hand fresh delay=$&delay"
quit
.endc
.end
