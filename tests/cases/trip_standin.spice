* Behavioural stand-in of tr_comp with planted trips, for the trip and zeroing bench tests.
* The deck that includes it sets every standin_* parameter:
*   standin_offset_m, _s  threshold above VDD/2 on the delayed register, in volts
*   standin_delay_m, _s   delay from the register to the comparison, in seconds
*   standin_tau_m, _s     time constant of g2 towards its level while ZF is high
*   standin_gain          threshold shift per volt of g2 off its level
*   standin_leak          droop of g2 while ZF is low, in V/s
*   standin_share         fine levels as a share of VDD
*   standin_current       current from VDD, in amperes
.subckt tr_comp VDD VSS NB VCAP_M VCAP_S ZC_M ZF_M ZC_S ZF_S OUT_M OUT_S
* The output edge spans 10 mV of input, so that the bench's time steps resolve its crossing
.param cstore=1p width=10m
.func gate(x) {max(0, min(1, x))}

* BIAS DIODE AND SUPPLY CURRENT
XB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2
IQ VDD VSS {standin_current}

* FINE LEVELS
RLTM VDD level_m {1g * (1 - standin_share)}
RLBM level_m VSS {1g * standin_share}
RLTS VDD level_s {1g * (1 - standin_share)}
RLBS level_s VSS {1g * standin_share}

* STORED GATES
CSM g2_m VSS {cstore}
RSM g2_m VSS 1e12
BZM VSS g2_m I = {cstore / standin_tau_m} * V(level_m,g2_m) * gate(V(ZF_M,VSS) / V(VDD,VSS))
BLM g2_m VSS I = {cstore * standin_leak} * (1 - gate(V(ZF_M,VSS) / V(VDD,VSS)))
CSS g2_s VSS {cstore}
RSS g2_s VSS 1e12
BZS VSS g2_s I = {cstore / standin_tau_s} * V(level_s,g2_s) * gate(V(ZF_S,VSS) / V(VDD,VSS))
BLS g2_s VSS I = {cstore * standin_leak} * (1 - gate(V(ZF_S,VSS) / V(VDD,VSS)))

* COMPARATORS
* The register reaches each comparison through a matched line, which delays it
TM VCAP_M VSS late_m VSS Z0=1meg TD={standin_delay_m}
RTM late_m VSS 1meg
TS VCAP_S VSS late_s VSS Z0=1meg TD={standin_delay_s}
RTS late_s VSS 1meg
BOM OUT_M VSS V = V(VDD,VSS) * 0.5 * (1 + tanh((V(VDD,VSS) / 2 + {standin_offset_m}
+ + {standin_gain} * V(g2_m,level_m) - V(late_m,VSS)) / {width}))
BOS OUT_S VSS V = V(VDD,VSS) * 0.5 * (1 + tanh((V(VDD,VSS) / 2 + {standin_offset_s}
+ + {standin_gain} * V(g2_s,level_s) - V(late_s,VSS)) / {width}))
.ends
