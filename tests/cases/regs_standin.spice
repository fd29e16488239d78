* Behavioural stand-in of tr_regs with planted errors, for the regs bench tests.
* The deck that includes it sets every standin_* parameter:
*   standin_master   master slope error at CTRL = standin_center (0.015 is +1.5 %)
*   standin_center   CTRL at which the master has that error, in volts
*   standin_vt       both currents go as (CTRL - standin_vt)^2, CTRL_S for the slave,
*                    each gate taken at the operating point so that kicks leave it alone
*   standin_ratio    slave against master at TRIM_S = CTRL_S + standin_trim_offset
*   standin_trim     slave current change per volt of TRIM_S, over CTRL_S
*   standin_trim_offset  nominal TRIM_S less CTRL_S, in volts
*   standin_pause    slave charge taken at each DIS_S fall, in seconds of slave current
*   standin_step_m   master step at each DIS_M rise, in volts
*   standin_step_s   slave step at each DIS_S rise, in volts
*   standin_ctrl     CTRL step at each DIS_M rise, in volts on 2.2 pF
*   standin_ctrl_s   CTRL_S step at each DIS_S rise, in volts on 2 pF
*   standin_dump     master dump current into VDD against its discharge current (0.02 is +2 %)
*   standin_set      current from VDD while PRE_SB is low, in amperes
.subckt tr_regs VDD VSS CTRL CTRL_S TRIM_S DIS_M DIS_MB PRE_MB DIS_S DIS_SB PRE_SB VCAP_M VCAP_S DUMP_S
.param cm=1p cs=0.25p tref=100n tau=0.3n
.func law(gate) {pow(max(0, gate - standin_vt) / (standin_center - standin_vt), 2)}

* GATES HELD AT THE OPERATING POINT
EHM BUFFER_M VSS CTRL VSS 1
RHM BUFFER_M HELD_M 1meg
CHM HELD_M VSS 1
EHS BUFFER_S VSS CTRL_S VSS 1
RHS BUFFER_S HELD_S 1meg
CHS HELD_S VSS 1

* REGISTERS
CM VCAP_M VSS {cm}
CS VCAP_S VSS {cs}
BM VCAP_M VSS I = {cm * (1 + standin_master) / (2 * tref)} * V(VDD,VSS) * law(V(HELD_M,VSS))
+ * max(0, min(1, V(DIS_M,VSS) / V(VDD,VSS)))
BS VCAP_S VSS I = {cs * (1 + standin_master) * (1 + standin_ratio) / (2 * tref)} * V(VDD,VSS) * law(V(HELD_S,VSS))
+ * (1 + standin_trim * (V(TRIM_S,HELD_S) - standin_trim_offset) / V(HELD_S,VSS))
+ * max(0, min(1, V(DIS_S,VSS) / V(VDD,VSS)))

* MASTER DUMP AND SLAVE SET, both from VDD
BDM VDD VSS I = {cm * (1 + standin_master) * (1 + standin_dump) / (2 * tref)} * V(VDD,VSS) * law(V(HELD_M,VSS))
+ * max(0, min(1, V(DIS_MB,VSS) / V(VDD,VSS)))
BSET VDD VSS I = {standin_set} * max(0, min(1, 1 - V(PRE_SB,VSS) / V(VDD,VSS)))

* PRECHARGE, off within the first fifth of the PRE edge
BPM VDD VCAP_M I = 5m * V(VDD,VCAP_M) * max(0, 1 - 5 * V(PRE_MB,VSS) / V(VDD,VSS))
BPS VDD VCAP_S I = 5m * V(VDD,VCAP_S) * max(0, 1 - 5 * V(PRE_SB,VSS) / V(VDD,VSS))

* KICKS
* The current follows the lead of DIS over its RC-delayed copy, so each edge
* moves exactly tau times the amplitude, and only in the chosen direction.
RDM DIS_M LAG_M 1k
CDM LAG_M VSS {tau / 1k}
RDS DIS_S LAG_S 1k
CDS LAG_S VSS {tau / 1k}
BKM VCAP_M VSS I = {standin_step_m * cm / tau} * max(0, V(DIS_M,LAG_M) / V(VDD,VSS))
BKS VCAP_S VSS I = {standin_step_s * cs / tau} * max(0, V(DIS_S,LAG_S) / V(VDD,VSS))
BKC CTRL VSS I = {standin_ctrl * 2.2p / tau} * max(0, V(DIS_M,LAG_M) / V(VDD,VSS))
BKCS CTRL_S VSS I = {standin_ctrl_s * 2p / tau} * max(0, V(DIS_S,LAG_S) / V(VDD,VSS))
BKP VCAP_S VSS I = {cs * (1 + standin_master) * (1 + standin_ratio) / (2 * tref) * standin_pause / tau} * V(VDD,VSS)
+ * law(V(HELD_S,VSS)) * max(0, V(LAG_S,DIS_S) / V(VDD,VSS))
.ends
