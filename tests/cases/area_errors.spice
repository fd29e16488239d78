* Broken netlists of tests/area.test, one per subckt

.subckt unknown_model a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_9p99 l=20
.ends

.subckt missing_l d g s
XM1 d g s s nlvt w=2
.ends

.subckt undefined a b
XU a b nosuch
.ends

.subckt garbled d g s
XM1 d g s s pfet w=abc l=0.15
.ends

.subckt itself a b
XS a b itself
.ends

.subckt ideal a b
R1 a b 10k
.ends
