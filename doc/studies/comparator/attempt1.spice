* Attempt 1: the plan's comparator. Preamplifier with diode loads, starved inverter whose
* trip a replica and an amplifier hold at the balanced level, fixed tail current.

* preamplifier: out rises as in falls, 4 uA tail
.subckt pre vdd vss in ref out nb
XM1 out in t vss nlvt w=2 l=1
XM2 outb ref t vss nlvt w=2 l=1
XM3 out out vdd vdd plvt w=0.42 l=0.5
XM4 outb outb vdd vdd plvt w=0.42 l=0.5
XT1 t nb vss vss nfet w=1 l=2
XT2 t nb vss vss nfet w=1 l=2
XT3 t nb vss vss nfet w=1 l=2
XT4 t nb vss vss nfet w=1 l=2
XT5 t nb vss vss nfet w=1 l=2
XT6 t nb vss vss nfet w=1 l=2
XT7 t nb vss vss nfet w=1 l=2
XT8 t nb vss vss nfet w=1 l=2
.ends

* starved inverter, n starve gate from the amplifier
.subckt sinv vdd vss in out sn
XP out in vdd vdd plvt w=1 l=0.35
XN out in x vss nlvt w=0.42 l=0.15
XS x sn vss vss nfet w=1 l=0.5
.ends

.subckt inv vdd vss in out
XP out in vdd vdd pfet w=0.84 l=0.15
XN out in vss vss nfet w=0.42 l=0.15
.ends

.subckt cmpblock vdd vss vcap_m vcap_s zc zf nb out_m out_s loop_out loop_in level
XB nb nb vss vss nfet w=1 l=2
* divider and its decoupling
XR1 vdd level vss sky130_fd_pr__res_xhigh_po_0p35 l=100
XR2 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=100
XCL level vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* stabiliser: replica preamplifier on the reference, self-biased replica inverter,
* one-stage amplifier onto the starve gates (+ trip, - balanced level)
XRP vdd vss level level bal nb pre
XRI vdd vss trip trip loop_in sinv
XA1 a1 trip at vss nlvt w=1 l=1
XA2 loop_out bal at vss nlvt w=1 l=1
XA3 a1 a1 vdd vdd plvt w=1 l=1
XA4 loop_out a1 vdd vdd plvt w=1 l=1
XA5 at nb vss vss nfet w=1 l=2
XCC loop_out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* comparators
XPM vdd vss vcap_m level pm nb pre
XIM vdd vss pm im loop_in sinv
XOM vdd vss im out_m inv
XPS vdd vss vcap_s level ps nb pre
XIS vdd vss ps is loop_in sinv
XOS vdd vss is out_s inv
.ends
