* Attempt 18: attempt 15 with the bias cell's VGS device chosen for the simulated resistor
* as well (4 units of 3/2 um on 113.4 um of res_xhigh_po_0p35, a 10/10 um MOS capacitor),
* and every level 2.80 %
* above VDD/2, the middle of attempt 15's converged trips with that bias.
.subckt zeroed vdd vss in level coarse zc zf out nb g2 g2store
* zeroing phases: zany = zc or zf
XO1 zp1 zc vdd vdd pfet w=0.42 l=0.15
XO2 zn zf zp1 vdd pfet w=0.42 l=0.15
XO3 zn zc vss vss nfet w=0.42 l=0.15
XO4 zn zf vss vss nfet w=0.42 l=0.15
XO5 zany zn vdd vdd pfet w=0.42 l=0.15
XO6 zany zn vss vss nfet w=0.42 l=0.15

* input, coarse and fine switches; the coarse level takes the kick of the input gate
* swinging down from VDD, so the fine level only sees what is left. The input switch is
* split and its middle held at VSS while zeroing: the outer half's leakage at 125 C goes
* to VSS, and the inner half sees -VDD/2 on its gate and does not leak into g1.
XTI1 in zany mid vdd plvt w=0.84 l=0.35
XTI2 mid zany g1 vdd plvt w=0.84 l=0.35
XTM mid zany vss vss nfet w=0.42 l=0.5
XZC coarse zc g1 vss nlvt w=1.0 l=0.15
XZF level zf g1 vss nlvt w=2.0 l=0.15

* pair and mirrors
XM1 d1 g1 t vss nlvt w=2 l=0.5
XM2 d2 g2 t vss nlvt w=2 l=0.5
XM3 d1 d1 vdd vdd plvt w=0.42 l=0.5
XM4 d2 d2 vdd vdd plvt w=0.42 l=0.5
XM5 d5 d2 vdd vdd plvt w=0.42 l=0.5
XM6a o1 d1 vdd vdd plvt w=0.42 l=0.5
XM6b o1 d1 vdd vdd plvt w=0.42 l=0.5
XM7 d5 d5 vss vss nlvt w=0.42 l=0.5
XM8a o1 d5 vss vss nlvt w=0.42 l=0.5
XM8b o1 d5 vss vss nlvt w=0.42 l=0.5
XT1 t nb vss vss nfet w=1 l=2
XT2 t nb vss vss nfet w=1 l=2
XT3 t nb vss vss nfet w=1 l=2
XT4 t nb vss vss nfet w=1 l=2
XT5 t nb vss vss nfet w=1 l=2
XT6 t nb vss vss nfet w=1 l=2
XT7 t nb vss vss nfet w=1 l=2
XT8 t nb vss vss nfet w=1 l=2

* zeroing loop onto the stored gate
XF o1 zany g2store vss nlvt w=0.42 l=0.15
XCZ g2store vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output, held low while zeroing
XN1a o2 o1 vss vss nlvt w=0.42 l=0.15
XN1b o2 zany vss vss nfet w=0.42 l=0.15
XP1a p1 zany vdd vdd pfet w=0.84 l=0.15
XP1b o2 o1 p1 vdd plvt w=0.84 l=0.35
XI2P o3 o2 vdd vdd pfet w=0.84 l=0.15
XI2N o3 o2 vss vss nfet w=0.42 l=0.15
XI3P out o3 vdd vdd pfet w=0.84 l=0.15
XI3N out o3 vss vss nfet w=0.42 l=0.15
.ends

.subckt cmpblock vdd vss vcap_m vcap_s zc_m zf_m zc_s zf_s nb out_m out_s loop_out loop_in level
XB nb nb vss vss nfet w=1 l=2
* each comparator has its own zeroing level, so neither sees the other's zeroing;
* the coarse level is shared. The zeroing levels sit 2.80 % above VDD/2, near the mean
* slope equivalent of the delay in attempt 12, so that the trip is centred on VDD/2.
XR1 vdd level vss sky130_fd_pr__res_xhigh_po_1p41 l=777.6
XR2 level vss vss sky130_fd_pr__res_xhigh_po_1p41 l=822.4
XCL level vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR5 vdd level_m vss sky130_fd_pr__res_xhigh_po_1p41 l=777.6
XR6 level_m vss vss sky130_fd_pr__res_xhigh_po_1p41 l=822.4
XCLM level_m vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* the coarse level sits at the zeroing levels' offset, so the fine phase moves g1 by
* little more than the coarse level's mismatch
XR3 vdd coarse vss sky130_fd_pr__res_xhigh_po_0p35 l=194.4
XR4 coarse vss vss sky130_fd_pr__res_xhigh_po_0p35 l=205.6
XCC coarse vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

XCM vdd vss vcap_m level_m coarse zc_m zf_m out_m nb g2m g2m zeroed
XCS vdd vss vcap_s level coarse zc_s zf_s out_s nb loop_in loop_out zeroed
.ends
