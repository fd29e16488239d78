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

The edge time of DIS_S and DIS_SB is part of the slave's turn-on step (see "Turn-on step"). The bench drives them with linear edges of 0.4 ns from rail to rail, both at the same moment, and the master's DIS_M and DIS_MB with 0.2 ns. The slave's step moves by about -4 mV per ns of edge time, so the tile's driver of DIS_S and DIS_SB from IN_S (the slave sequencing of tr_trim, not built yet) must hold 0.4 ns within 0.1 ns at every corner.

## Sizes

| device | W/L, um | chosen for |
|---|---|---|
| MIM unit | 11 x 11 | four units inside the 1 pF of the current budget (248.6 fF each, 994.6 fF for the master) |
| M3 unit (4 master, 1 slave, dummies) | 1.0/8 | least sensitivity S with the lock CTRL 100 mV inside the transconductor's range at every point, and the ratio sigma |
| fixed slave M3 | 0.91/8 | the slave at least 10 % low with M3T off |
| M3T | 0.5/16 | the slave at least 10 % high with TRIM_S = CTRL_S, with the least excess |
| M2/M2B, master | 0.84/0.5 | least turn-on step, M3 saturated |
| M2/M2B, slave | 0.5/0.5 | least turn-on step, M3 saturated |
| precharge PMOS, master | 5.0/0.18 | back within 10 mV of VDD from 0.4 VDD in the 10 ns before the comparator's zeroing, leakage at 125 C under 0.1 % of the master's current |
| precharge PMOS, slave | 0.6/0.25 | recharge in the 40 ns of SET_S, hold leakage at 125 C |

With the gate at VDD and the register near VDD, M2 works as a cascode and holds the sink node at about VDD - 0.9 V. M2B does the same from the dump, so the sink node stays put when the current is steered, and M3 never leaves saturation. A VT difference between M2 and M2B still moves the sink node at each switch, and the register pays for that charge together with M2's overlap and channel charge. The hand sizes before the sizing tool had 0.6/0.25 pairs and precharge PMOS of 1.5/0.35 and 0.84/0.35. At L = 0.15 um a slave precharge device leaked 18 nA at ff, 125 C, 1.62 V with 0.81 V across it, which is why the slave device is longer than the master's.

## Open-loop bench

The `regs` bench drives tr_regs with ideal sources, with the DIS edge times of the port notes above: CTRL through 10 MOhm onto 2.2 pF (C_CAL), CTRL_S through 800 kOhm onto 2 pF (the 100 kHz filter), TRIM_S from a source, DUMP_S from an ideal follower of VCAP_S. It first searches the CTRL that gives the master (VDD/2)/Tref at the corner, as the loop would, and then runs all operations at that CTRL. The slopes at the fixed tt CTRL come from the first search probe.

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

The figures below come from `signoff run signoff/kuslope.toml` on commit 7cb398e: the extracted layout with wiring capacitance, the seven locked corners and 40 mismatch samples at tt, with the slave's DIS edges of 0.4 ns and the master's precharge pfet at 5.0/0.18. Against the run on 5ff69bf with its 0.6/0.15 device, the larger drain on VCAP_M moved ratio_pct by +0.3 to +0.4 % at every corner, and pause_ns, step_mv and ctrl_step_mv by at most 0.002 ns, 0.04 mV and 0.02 mV. The figures of the run on b865d02 with 0.2 ns edges are the base attempt under "Turn-on step".

| corner | ctrl_lock_v | slope_master_pct | ratio_pct | trim_low % | trim_high % | pause_ns | step_mv | ctrl_step_mv | i_master_ua |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.976 | -0.64 | 0.41 | -10.7 | 13.3 | 0.005 | 0.29 | 0.16 | 9.54 |
| ss_cold_low | 0.993 | -9.4 | -1.33 | -10.5 | 12.4 | 0.100 | 0.40 | 0.13 | 9.67 |
| ss_hot_low | 1.040 | -20.8 | 3.05 | -10.2 | 13.3 | 0.011 | 0.22 | 0.41 | 9.67 |
| ff_hot_low | 0.905 | 29.9 | 1.44 | -10.7 | 14.6 | 0.024 | 0.38 | 0.26 | 7.58 |
| ff_cold_high | 0.925 | 29.2 | -2.32 | -11.1 | 13.6 | 0.007 | 0.24 | 0.13 | 9.26 |
| sf_cold_high | 0.968 | 3.0 | 0.20 | -10.4 | 14.1 | 0.006 | 0.61 | 0.15 | 11.82 |
| fs_hot_low | 0.973 | 0.64 | 0.70 | -10.9 | 12.8 | 0.092 | 0.37 | 0.24 | 7.58 |

slope_master_pct is taken at the fixed tt CTRL, so it shows the spread that the loop removes (-21 to +30 %). The lock CTRL spans 0.905 to 1.040 V. At tt the bench's 9.54 uA is 0.5 % above the hand value above, which leaves out the precharge pfet's drain.

| Monte Carlo, tt, 40 samples | mean - 3 sigma | mean + 3 sigma | row |
|---|---|---|---|
| ratio_pct | -1.69 % | 2.59 % | met |
| ratio_trim_low_pct | -12.7 % | -8.6 % | met |
| ratio_trim_high_pct | 11.1 % | 15.6 % | met |
| pause_ns | -0.03 ns | 0.10 ns | met |
| step_mv | -0.10 mV | 1.08 mV | met |

## Turn-on step

The step is step_mv of the `regs` bench: the register's line, fitted 3 to 13 ns after a DIS edge and carried back to the edge, less the level 1 ns before it. A positive step raises the register. The bench's DIS and DIS_B are complementary with 0.2 ns edges. The per-start figures below come from `KUSLOPE_STEP_STARTS` of `benches/regs_post.tcl`, which lists the step of every start with its sign.

### Hand calculation at tt

Both registers run at the locked slope, 9.0 mV/ns. The slave is one unit with its wiring, 268.4 fF, and carries 2.41 uA. The master is 1054 fF and carries 9.50 uA. The device figures come from the project's tables, read at the tables' highest VSB, 0.4 V. The sink sits about 1 V above VSS, so VT there is higher than the table's.
- VGS and VT of M2 at its current: the slave's 0.5/0.5 has VGS 0.831 V and VT 0.703 V, an overdrive of 0.128 V. The master's 0.84/0.5 has 0.924 V and 0.722 V, an overdrive of 0.203 V.
- VT sigma: 13.4 mV for the slave's M2 and 8.25 mV for the master's, from the kit's delvto expression (`sigma_vt` in tool/sizing.tcl).
- Capacitances: the kit's cgdo of 0.245 fF/um, with the fringe cf of 0.0014 fF/um left out. Cox is 8.33 fF/um2. The wiring comes from the extracted netlist of tr_regs at 6a2c821.

| part | how | slave | master |
|---|---|---|---|
| M2's gate-drain overlap | cgdo W VDD onto the register: 0.220 and 0.370 fC | +0.82 mV | +0.35 mV |
| DIS wiring onto the register | extracted DIS_S-VCAP_S 40.4 aF and DIS_M-VCAP_M 61.7 aF, times VDD | +0.27 mV | +0.11 mV |
| M2B's gate-drain overlap | onto DUMP_S, held by the follower, and onto VDD | 0 | 0 |
| gate-source overlaps of M2 and M2B | equal and opposite on the sink, at the same moment | 0 | 0 |
| channel charge | M2 in saturation holds 2/3 Cox W L (VGS - VT): 0.178 and 0.473 fC. The register pays for all of it, both its drain side and, through the sink, its source side. M2B gives half of its own back to the sink. The net is half of it. | +0.33 mV | +0.22 mV |
| break gap | Neither switch carries the current while DIS_B is below VDD - dV and DIS has not yet reached VDD - dV. Here dV is about 3 n UT, or 0.1 V. M3 drains the sink meanwhile, and the register refills it. That costs the slope times delta, with delta = (t_edge / 2)(1 - 2 dV / VDD) = 0.089 ns. | -0.80 mV | -0.80 mV |
| VT difference of M2 and M2B times the sink | nominal devices | 0 | 0 |
| **sum** | | **+0.62 mV** | **-0.12 mV** |
| bench at tt, extracted (base attempt) | the first write and first master start | +0.75 mV | -0.10 mV |

The sum is 0.13 mV under the bench for the slave and 0.02 mV under it for the master. A factor of 2 in any part, or a wrong sign, would show at this tightness:
- Twice the overlap gives +1.44 mV on the slave.
- Twice the break gap gives -0.18 mV on the slave and -0.92 mV on the master.
- A channel charge that lowered the register gives -0.04 and -0.56 mV.

The slow_edges attempt below checks the break gap at a second point. With 1 ns edges, delta is 0.444 ns and the gap costs -4.0 mV. That makes the sums -2.58 mV for the slave and -3.32 mV for the master, against the bench's -2.47 and -3.23 mV.

The two registers' steps cancel in their own ways:
- The master's overlap and channel charge nearly cancel its break gap.
- The slave's overlap, wiring and channel charge come to 1.42 mV, against the master's 0.68 mV: its M2 is 0.6 times as wide, on a register a quarter the size. So the same break gap leaves the slave 0.62 mV high by hand, and 0.75 mV on the bench.

### Mismatch part

With M2 and M2B mismatched, the sink moves by their VT difference at each switch, and the register pays for that charge. The step's sigma is sqrt(2) sigma_VT C_sink / C_register.

For the slave, C_sink is 5.7 fF:
- 3.94 fF of extracted wiring, 2.79 fF of it to VSS;
- 1.14 fF of junctions, from the netlist's AS, PS and AD, PD with the kit's cj, cjsw and cjswg at 1 V reverse;
- 0.59 fF of M3, M3T, M2 and M2B overlaps.

For the master, C_sink is 22.3 fF: 18.3 fF of wiring, 2.6 fF of junctions and 1.4 fF of overlaps.

| | hand sigma | Monte Carlo sigma (40 samples, base attempt) |
|---|---|---|
| slave, first write start | 1.414 x 13.4 mV x 5.7 fF / 268.4 fF = 0.40 mV | 0.350 mV around a mean of +0.846 mV |
| master, first start | 1.414 x 8.25 mV x 22.3 fF / 1054 fF = 0.25 mV | 0.227 mV around a mean of -0.119 mV |

own_step_mc takes the worst magnitude of each sample, which is the slave's: 0.85 + 3 x 0.35 = 1.90 mV, the row's 1.92 mV.

Wiring is 70 % of the slave's sink, and the schematic, which has no wiring, gives a sigma of 0.065 mV. The slave's sink route carries most of that wiring:
- the 9.6 um met2 riser from the M3 unit's drain in row 1, across the row-1 channel, to the SINK_S track;
- the 5.4 um riser down from M3T.

Halving that wiring would bring the sigma to about 0.26 mV and own_step_mc to about 1.6 mV.

### Attempts

Each row is one attempt of `bash doc/studies/step_attempts.sh`:
- the first eleven rows ran at commit 9f6a221;
- base, slave_edge and long_slave_edge ran again at f042652, which sets the slave's DIS edge of each attempt. Base gave the same figures as before.

Every attempt is a clone with one change, simulated extracted:
- step_mv at the seven locked corners, in the order tt, ss_cold_low, ss_hot_low, ff_hot_low, ff_cold_high, sf_cold_high and fs_hot_low;
- own_step_mc and own_pause_mc, mean + 3 sigma of 40 samples at tt (own_step_mc's value is each sample's worst magnitude);
- pause_ns, the worst of the corners;
- i_master_ua at tt;
- the cell's bounding-box area;
- the first write's and the first master start's step, mean and sigma over the samples.

The first change from base is in the name, and the table sets it apart:
- a dummy switch: source and drain on the register, gate on DIS_xB, beside M2 and in its orientation;
- edges: the DIS edge times;
- make_before_break: DIS_xB falls 0.3 ns late and rises 0.3 ns early.

| attempt | change from base | step_mv at the corners | own_step_mc | own_pause_mc | pause_ns | i_master_ua | area, um2 | slave write: mean / sigma, mV | master: mean / sigma, mV |
|---|---|---|---|---|---|---|---|---|---|
| base | pairs 0.84/0.5 and 0.5/0.5, all edges 0.2 ns | 0.82 / 0.59 / 0.72 / 1.09 / 1.03 / 0.72 / 1.05 | 1.92 | 0.109 | 0.099 | 9.50 | 2348.7 | 0.846 / 0.350 | -0.119 / 0.227 |
| half_dummy | slave 0.84/0.5, a 0.42/0.5 dummy on each register | 3.17 / 2.14 / 2.63 / 3.13 / 3.84 / 3.22 / 3.02 | 3.78 | 0.312 | 0.300 | 9.52 | 2356.4 | -2.291 / 0.257 | -0.578 / 0.202 |
| short_dummy | slave 0.84/0.5, a 0.42/0.15 dummy on the slave | 2.95 / 2.39 / 2.22 / 2.69 / 3.69 / 3.07 / 2.74 | 3.47 | 0.319 | 0.326 | 9.50 | 2356.4 | -2.822 / 0.220 | -0.099 / 0.226 |
| wide_dummy | slave 2.0/0.5, a 0.42/0.15 dummy on the slave | 0.92 / 0.83 / 0.52 / 0.43 / 1.23 / 1.20 / 0.48 | 1.30 | 0.374 | 0.410 | 9.51 | 2444.9 | -0.840 / 0.136 | -0.100 / 0.226 |
| narrow | slave 0.42/0.5 | 0.64 / 0.44 / 0.58 / 0.87 / 0.80 / 0.52 / 0.86 | 1.89 | 0.128 | 0.099 | 9.50 | 2348.7 | 0.676 / 0.410 | -0.119 / 0.227 |
| narrow_short | slave 0.42/0.25 | 0.43 / 0.26 / 0.31 / 0.59 / 0.62 / 0.29 / 0.58 | 2.34 | 0.239 | 0.100 | 9.50 | 2348.7 | 0.385 / 0.881 | -0.039 / 0.191 |
| narrow_long | slave 0.42/1.0 | 1.52 / 1.04 / 1.54 / 2.02 / 1.73 / 1.47 / 1.80 | 1.92 | 0.075 | 0.100 | 9.50 | 2348.7 | 1.322 / 0.236 | -0.168 / 0.192 |
| long | slave 0.5/1.0 | 1.79 / 1.27 / 1.73 / 2.33 / 2.07 / 1.75 / 2.08 | 2.13 | 0.066 | 0.100 | 9.50 | 2348.7 | 1.590 / 0.207 | -0.168 / 0.192 |
| wide | slave 0.84/0.5 | 1.66 / 1.24 / 1.41 / 2.12 / 2.07 / 1.59 / 1.95 | 2.41 | 0.075 | 0.099 | 9.50 | 2348.7 | 1.656 / 0.240 | -0.119 / 0.227 |
| slow_edges | all DIS edges 1.0 ns | 3.24 / 2.95 / 2.60 / 2.70 / 3.67 / 3.76 / 2.67 | 3.98 | 0.110 | 0.108 | 9.50 | 2348.7 | -2.375 / 0.345 | -3.243 / 0.226 |
| make_before_break | both switches on for 0.3 ns at each change | 2.18 / 1.88 / 2.18 / 2.29 / 2.27 / 2.09 / 2.37 | 3.24 | 0.439 | 0.394 | 9.50 | 2348.7 | 2.138 / 0.371 | 2.040 / 0.247 |
| **slave_edge** | DIS_S and DIS_SB edges 0.4 ns | 0.25 / 0.36 / 0.19 / 0.41 / 0.22 / 0.57 / 0.41 | **1.06** | 0.109 | 0.099 | 9.50 | 2348.7 | 0.032 / 0.348 | -0.119 / 0.227 |
| long_slave_edge | slave 0.5/1.0, DIS_S and DIS_SB edges 0.6 ns | 0.31 / 0.36 / 0.47 / 1.06 / 0.43 / 0.73 / 0.78 | 0.76 | 0.065 | 0.098 | 9.50 | 2348.7 | 0.042 / 0.206 | -0.168 / 0.192 |

What the attempts show:
- **The dummy switches (half_dummy, short_dummy, wide_dummy).** Each took more from the slave than the overlap calculation gives:
  - half_dummy's 0.42/0.5 dummy moved the slave's first write at tt 3.84 mV down (from +1.59 mV in wide, the same pair without a dummy), or 1.03 fC. Its two overlaps give 1.38 mV, 0.37 fC. On the master the same dummy moved the first start 0.51 mV, or 0.54 fC: 1.5 times its overlaps.
  - short_dummy's 0.42/0.15 moved the slave 4.4 mV.
  - The least width that the kit draws, 0.42 um, is already twice the width that would cancel a 0.5 um M2. So a dummy needs a wider M2 beside it, and a wider M2 adds its own overlap and channel charge.
  - Every attempt with a dummy on the slave broke own_pause, at 0.30 to 0.41 ns against 0.2 ns. The dummy's charge at a stop does not return what it took at the start.
  - wide_dummy meets own_step_mc at 1.30 mV but not own_pause. Its 2.0 um pair also puts three met3 spacing errors (met3.2) near the SINK_S track, in a `signoff run --only drc,lvs` on the attempt's layout. half_dummy's layout was clean in that run.
  - What makes the slave's dummy take more than its overlaps was not found. The hand calculation above has no part for it, and the slave's dummy takes 2.8 times its overlaps' charge against the master's 1.5 times.
- **The pair alone (narrow, narrow_short, narrow_long, long, wide).** A longer or wider slave pair lowers the sigma but raises the mean through its channel charge and overlap. A shorter one does the opposite. The least figure is narrow's, 1.89 mV.
- **The edges (slow_edges, make_before_break).**
  - Slower edges move both registers down together, which tests the break-gap part of the hand calculation.
  - Switches that overlap in time move both registers up and put the pause at 0.39 ns. A stop then gives back less than a start took.
  - Slowing the slave's edges alone moves only the slave. The break costs a stop what it costs a start, so the pause does not change.
- **The slave's DIS edge (slave_edge, long_slave_edge).**
  - At 0.4 ns the slave's mean is 0.03 mV. own_step is 0.19 to 0.57 mV at the corners and own_step_mc 1.06 mV, with own_pause, the CTRL step and the master current as in base.
  - long_slave_edge has the lower own_step_mc, 0.76 mV. It needs a longer pair than the sizing tool chooses, and it reaches 1.06 mV at ff_hot_low.

The design keeps the sizing tool's pairs, without dummies, and takes the 0.4 ns slave edge. design/tile.tcl does not change. The sizing tool's step model has no part for the edge, and so the tool writes no dummy (see the sizing notes).

### Stored-time effect

A write start, the write's stop and the read start each carry a step. The stop's step is about the negative of the start's, which is why own_pause holds. What stays in the stored time is the write start's step at the slave's slope: (Tref - Tout) - Tin moves by -step / slope. The specification's stored_time row allows 1 ns.

With the 0.4 ns slave edge (slave_edge above):
- The slave's first write at tt is -0.063 mV, +0.007 ns.
- Over the 40 samples the slave's write is 0.032 mV with a sigma of 0.348 mV. At 3 sigma that is -0.12 to +0.11 ns.
- The worst step at the corners is 0.57 mV, -0.063 ns.

With the 0.2 ns edges of base:
- at tt the shift was -0.75 mV / 9.0 mV/ns = -0.083 ns;
- at the 3-sigma bound of 1.92 mV it was -0.21 ns.

The master's step of -0.10 mV shifts the master's 900 mV ramp by 0.011 %, which the loop takes out.

## Open points

- The turn-on step's sigma is the VT difference of M2 and M2B on the sink, and 70 % of the slave's sink is wiring, mostly the two met2 risers (see "Mismatch part"). A floorplan that brings the slave's steering pair nearer its M3 unit would lower own_step_mc further. own_step_mc is met without it.
- The slave's step rests on the 0.4 ns edge time of DIS_S and DIS_SB, which the tile's slave driver must hold (see the port notes).
- The dummy switch on the slave takes 2.8 times the charge that its overlaps give, and the master's 1.5 times, and the cause is not known (see "Attempts"). The layout generator and the schematic emitter still place a dummy when the design lists one, and the tests cover that.
- In a fixed-CTRL probe far from tt a register can miss 0.55 VDD inside its window, so the post leaves out slope_master_pct and slope_slave_pct there and prints a line that says so. own_slope_master is judged at tt only, where a missing figure still fails.
- The precharge PMOS releases its channel charge when it turns off, 2.8 to 5.6 mV on the master at 5.0/0.18 um and 1.6 to 3.6 mV on the slave at 0.6/0.25 um over the corners (one-device decks of the design review, section "Precharge before the zeroing"). This is a fixed offset of the start level, which the loop absorbs for the master and the trim for the slave. The bench ends the master precharge 2 ns before the discharge, as the control logic must, so that it is not counted as a turn-on step.
- VCAP_S carries 8.0 % of wiring capacitance against 6.0 % on VCAP_M (19.8 fF and 59.6 fF to all nets). The difference is inside the trim range, and the sizing tool sizes the slave with it.
