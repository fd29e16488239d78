* Netlists of tests/area.test in the format of doc/studies/comparator/attempt13.spice

.subckt half top tap vss
XR1 top tap vss sky130_fd_pr__res_xhigh_po_1p41 l=780
.ends

.subckt unit vdd vss in out
XM1 out in vss vss nfet w=1 l=0.5
XR1 vdd out vss sky130_fd_pr__res_xhigh_po_1p41 l=20
XC1 out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

.subckt twice vdd vss in out
XA vdd vss in mid unit
XB vdd vss mid out unit
.ends

* a planted m= on a subckt instance, which the estimate refuses
.subckt multiplied vdd vss in out
XU vdd vss in out unit m=2
.ends
