# tr_regs: master and slave registers

tr_regs holds the two discharge registers of the tile. The master register is four MIM units on VCAP_M, discharged once per REF cycle. The slave register is one unit on VCAP_S and stores the user's pulse widths. Each register has an always-on current sink M3, a steering pair that sends the sink current either to the register (M2) or to a dump (M2B), and a precharge PMOS. The sizes in `design/tile.tcl` are written by the sizing tool (see the sizing notes).

## Ports

| port | function |
|---|---|
| VDD, VSS | supply, 1.62 to 1.98 V |
| CTRL | gate of the master sink, from C_CAL |
| CTRL_S | gate of the slave sink, from the low-pass filter |
| TRIM_S | gate of the slave trim device M3T, from C_TRIM |
| DIS_M, DIS_MB | master steering, high on DIS_M discharges VCAP_M |
| PRE_MB | master precharge, active low |
| DIS_S, DIS_SB | slave steering, high on DIS_S discharges VCAP_S |
| PRE_SB | slave precharge (SET_S), active low |
| VCAP_M, VCAP_S | register nodes, to the comparators |
| DUMP_S | slave dump node, held at VCAP_S by the follower |

DIS_x and DIS_xB are complementary and come from the control logic, so that the sink never sees both switches open. The master precharge must end before its discharge starts.

## Sizes

| device | W/L, um | chosen for |
|---|---|---|
| MIM unit | 11 x 11 | four units inside the 1 pF of the current budget (248.6 fF each, 994.6 fF for the master) |
| M3 unit (4 master, 1 slave, dummies) | 1.0/8 | least sensitivity S with the lock CTRL 100 mV inside the transconductor's range at every point, and the ratio sigma |
| fixed slave M3 | 0.91/8 | the slave at least 10 % low with M3T off |
| M3T | 0.5/16 | the slave at least 10 % high with TRIM_S = CTRL_S, with the least excess |
| M2/M2B, master | 0.84/0.5 | least turn-on step, M3 saturated |
| M2/M2B, slave | 0.5/0.5 | least turn-on step, M3 saturated |
| precharge PMOS, master | 0.6/0.15 | recharge in 93 ns from VDD/2 |
| precharge PMOS, slave | 0.6/0.25 | recharge in the 40 ns of SET_S, hold leakage at 125 C |

With the gate at VDD and the register near VDD, M2 works as a cascode and holds the sink node at about VDD - 0.9 V. M2B does the same from the dump, so the sink node stays put when the current is steered, and M3 never leaves saturation. A VT difference between M2 and M2B still moves the sink node at each switch, and the register pays for that charge together with M2's overlap and channel charge. The hand sizes before the sizing tool had 0.6/0.25 pairs and precharge PMOS of 1.5/0.35 and 0.84/0.35. At L = 0.15 um a slave precharge device leaked 18 nA at ff, 125 C, 1.62 V with 0.81 V across it, which is why the slave device is longer than the master's.

## Open-loop bench

The `regs` bench drives tr_regs with ideal sources: CTRL through 10 MOhm onto 2.2 pF (C_CAL), CTRL_S through 800 kOhm onto 2 pF (the 100 kHz filter), TRIM_S from a source, DUMP_S from an ideal follower of VCAP_S. It first searches the CTRL that gives the master (VDD/2)/Tref at the corner, as the loop would, and then runs all operations at that CTRL. The slopes at the fixed tt CTRL come from the first search probe.

| figure | meaning | row |
|---|---|---|
| ctrl_lock_v | CTRL at which the master has the target slope | none |
| slope_master_pct, slope_slave_pct | slope from 0.95 to 0.55 VDD at ctrl_tt, against (VDD/2)/Tref | own_slope_master at tt, within 3 % |
| ratio_pct | slave against master slope at lock, M3T at its nominal point | own_ratio_mc, 3 sigma within 5 % |
| ratio_trim_low_pct, ratio_trim_high_pct | the same with M3T off and with TRIM_S = CTRL_S | own_trim_low_mc at most -2 %, own_trim_high_mc at least +2 % |
| pause_ns | write, hold and read at Tin = 10, 50, 90 ns and holds of 20 and 500 ns against one continuous discharge | own_pause, at most 0.2 ns |
| step_mv | register step at every discharge start | own_step, at most 1.6 mV |
| ctrl_step_mv | change of CTRL or CTRL_S across any switch event | own_ctrl_step, at most 0.5 mV |
| i_master_ua | master sink current at lock, in uA | none |

While the master precharges, M2B dumps the sink current into VDD. The slave's dump goes to the follower (EDUMP), so VDD then carries the master sink current alone as long as the slave is idle. i_master_ua is the mean VDD current over the last 20 ns of each master precharge in the locked run, when the register is fully recharged. A precharge is left out when it begins less than 80 ns after a slave SET starts, because the SET recharges VCAP_S from VDD, or when the slave is discharging, because a falling VCAP_S draws about 23 nA from VDD through its capacitance to the supply. Seven precharges of the run qualify.

The dump current differs from the discharge current only through the output resistance of M3, so the figure can be checked by hand. At tt the master register is four MIM units of 248.6 fF and 59.8 fF of extracted wiring (see the layout notes), 1.054 pF, and (VDD/2)/Tref is 9 MV/s, which gives 9.49 uA. The bench measured 9.51 uA on the hand-sized layout, 0.2 % above the hand value.

`make check-sizing` compares ctrl_lock_v and i_master_ua with the lock CTRL and M3 current that the sizing procs predict, at the seven locked corners, or on the 45-point grid with `GRID=1` (five processes, -40, 27 and 125 C, 1.62, 1.80 and 1.98 V, each process with the MIM and resistor corner of its locked corner). A point misses when the CTRL differs by more than 30 mV or the current by more than 15 % of the simulated value. The check fails on every miss that `signoff/pending` does not list as `sizing:POINT:FIGURE`, on every listed row that is met, and on every point whose figures are missing.

## Results

The figures below come from `signoff run signoff/kuslope.toml` on commit b865d02 (extracted layout with wiring capacitance, seven locked corners and 40 mismatch samples at tt).

| corner | ctrl_lock_v | slope_master_pct | ratio_pct | trim_low % | trim_high % | pause_ns | step_mv | ctrl_step_mv | i_master_ua |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.975 | -0.22 | 0.01 | -11.0 | 12.9 | 0.005 | 0.82 | 0.16 | 9.50 |
| ss_cold_low | 0.993 | -9.1 | -1.68 | -10.8 | 12.0 | 0.099 | 0.59 | 0.12 | 9.70 |
| ss_hot_low | 1.039 | -20.5 | 2.67 | -10.5 | 12.9 | 0.011 | 0.72 | 0.39 | 9.66 |
| ff_hot_low | 0.904 | 30.4 | 1.08 | -11.0 | 14.2 | 0.024 | 1.09 | 0.25 | 7.55 |
| ff_cold_high | 0.924 | 29.8 | -2.73 | -11.5 | 13.2 | 0.007 | 1.03 | 0.13 | 9.22 |
| sf_cold_high | 0.967 | 3.4 | -0.16 | -10.7 | 13.7 | 0.007 | 0.72 | 0.15 | 11.78 |
| fs_hot_low | 0.972 | 0.98 | 0.40 | -11.2 | 12.5 | 0.092 | 1.05 | 0.23 | 7.55 |

slope_master_pct is taken at the fixed tt CTRL, so it shows the spread that the loop removes (-20 to +30 %). The lock CTRL spans 0.904 to 1.039 V. At tt the bench's 9.50 uA is 0.1 % above the hand value above.

| Monte Carlo, tt, 40 samples | mean - 3 sigma | mean + 3 sigma | row |
|---|---|---|---|
| ratio_pct | -2.24 % | 2.32 % | met |
| ratio_trim_low_pct | -13.0 % | -8.9 % | met |
| ratio_trim_high_pct | 10.5 % | 15.3 % | met |
| pause_ns | -0.04 ns | 0.11 ns | met |
| step_mv | -0.07 mV | 1.92 mV | missed |

## Open points

- The turn-on step over mismatch misses its 1.6 mV row by 0.32 mV and stays on the pending list. The steering pairs of the sizing tool took it from 2.14 mV to 1.92 mV (see the sizing notes).
- In a fixed-CTRL probe far from tt a register can miss 0.55 VDD inside its window, so the post leaves out slope_master_pct and slope_slave_pct there and prints a line that says so. own_slope_master is judged at tt only, where a missing figure still fails.
- The precharge PMOS releases its channel charge when it turns off, 1 to 2 mV on the master with the hand size of 1.5/0.35 um. This is a fixed offset of the start level, which the loop absorbs for the master and the trim for the slave. The bench ends the master precharge 2 ns before the discharge, as the control logic must, so that it is not counted as a turn-on step.
- VCAP_S carries 8.0 % of wiring capacitance against 6.0 % on VCAP_M (19.8 fF and 59.6 fF to all nets). The difference is inside the trim range, and the sizing tool sizes the slave with it.
