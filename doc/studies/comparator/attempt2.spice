* Attempt 2: current-mirror comparator. The pair's diode loads are mirrored onto one
* output node, so the trip is where the two halves carry equal current and no inverter
* trip enters it. No stabiliser, no zeroing, fixed tail.

.subckt mirror vdd vss in ref out nb
XM1 d1 in t vss nlvt w=2 l=0.5
XM2 d2 ref t vss nlvt w=2 l=0.5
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
* o1 falls at the trip; two inverters make the rising output
XI1P o2 o1 vdd vdd plvt w=0.84 l=0.35
XI1N o2 o1 vss vss nlvt w=0.42 l=0.15
XI2P o3 o2 vdd vdd pfet w=0.84 l=0.15
XI2N o3 o2 vss vss nfet w=0.42 l=0.15
XI3P out o3 vdd vdd pfet w=0.84 l=0.15
XI3N out o3 vss vss nfet w=0.42 l=0.15
.ends

.subckt cmpblock vdd vss vcap_m vcap_s zc zf nb out_m out_s loop_out loop_in level
XB nb nb vss vss nfet w=1 l=2
* no loop: the loop ports only need a DC path
RLO loop_out vss 1G
RLI loop_in vss 1G
XR1 vdd level vss sky130_fd_pr__res_xhigh_po_0p35 l=100
XR2 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=100
XCL level vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCM vdd vss vcap_m level out_m nb mirror
XCS vdd vss vcap_s level out_s nb mirror
.ends
