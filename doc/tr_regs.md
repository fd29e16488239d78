# tr_regs: master and slave registers

tr_regs holds the two discharge registers of the tile. The master register is four MIM units on VCAP_M, discharged once per REF cycle. The slave register is one unit on VCAP_S and stores the user's pulse widths. Each register has an always-on current sink M3, a steering pair that sends the sink current either to the register (M2) or to a dump (M2B), and a precharge PMOS. The sizes are hand values in `design/tile.tcl` until the sizing procs replace them.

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

## First sizes

- **Capacitors.** The unit is cap_mim_m3_1 of 11 x 11 um. The kit's model gives 2 fF/um2 on (w + 0.15)(l + 0.15), so a unit is 248.6 fF and the master 994.6 fF. The test `extracted-1.1` compares every extracted unit, simulated with the kit model, with this value.
- **Sink M3.** We ran nfet_01v8 at W/L = 4 x 1/8 with VDS = 1.1 V at the five process corners and -40, 27 and 125 C. 9 uA needs CTRL between 0.915 and 1.016 V, and S = dI/I/dCTRL is 3.5 to 5.6 per volt. The master target is 8.1 to 9.9 uA at 1.62 to 1.98 V, so the loop works in a CTRL range of about 0.10 V around 0.96 V. The long channel keeps the output resistance high and the mismatch low. At 8 um2 per unit the slave/master current ratio sigma is about 0.9 %, against 1.6 to 1.8 % for 0.5/4 units.
- **Slave sink and trim.** The fixed slave unit is W = 0.9 um against 1.0 um for a master unit, so it gives about 10 % less than a quarter of the master current. M3T (0.42/16) supplies the rest at its nominal point, and it can move the slave from about -13 % (M3T off) to about +7 % (TRIM_S = CTRL_S) on the extracted cell. The trim can therefore both remove and add current.
- **Steering pairs.** M2 and M2B are 0.6/0.25 in both registers. With the gate at VDD and the register near VDD, M2 works as a cascode and holds the sink node at about VDD - 0.7 V. M2B does the same from the dump, so the sink node stays put when the current is steered, and M3 never leaves saturation. A VT difference between M2 and M2B still moves the sink node at each switch, and the register pays for that charge. At 0.42/0.15 the slave's pause error reached 0.09 ns and the master's turn-on step 5.4 mV in mismatch samples, so both pairs were made larger. Larger master pairs (0.84/0.35, 1.2/0.3) did not lower the step further, and larger slave pairs (0.84/0.35, 1.0/0.5) raised the step at the corners through their own channel charge.
- **Precharge.** The PMOS are 1.5/0.35 (master) and 0.84/0.35 (slave). At L = 0.15 um the slave device leaked 18 nA at ff, 125 C, 1.62 V with 0.81 V across it, which moved the slave register by tens of mV in a 500 ns hold. At L = 0.35 um a 1 um device leaks 1.3 pA there. The master recharges to within 1 mV of VDD in 52 ns at ss, -40 C, 1.62 V, and the slave in 24 ns.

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

The figures below come from `signoff sim signoff/kuslope.toml regs` on the extracted layout (Magic extraction with wiring capacitance), seven locked corners and 40 mismatch samples at tt, run on the commit that adds this table.

| corner | ctrl_lock_v | slope_master_pct | ratio_pct | trim_low % | trim_high % | pause_ns | step_mv | ctrl_step_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 0.975 | 0.10 | -0.13 | -12.0 | 8.4 | 0.005 | 0.80 | 0.12 |
| ss_cold_low | 0.993 | -8.7 | -1.76 | -11.9 | 7.1 | 0.011 | 0.55 | 0.08 |
| ss_hot_low | 1.039 | -20.2 | 1.30 | -11.7 | 7.9 | 0.008 | 0.61 | 0.22 |
| ff_hot_low | 0.904 | 30.9 | 1.04 | -12.1 | 10.0 | 0.008 | 0.99 | 0.17 |
| ff_cold_high | 0.924 | 30.3 | -1.78 | -12.4 | 9.1 | 0.008 | 1.09 | 0.12 |
| sf_cold_high | 0.967 | 3.7 | 0.02 | -11.7 | 9.2 | 0.007 | 0.66 | 0.13 |
| fs_hot_low | 0.972 | 1.4 | -0.28 | -12.3 | 7.8 | 0.005 | 0.97 | 0.14 |

slope_master_pct is taken at the fixed tt CTRL, so it shows the spread that the loop removes (-20 to +31 %). The lock CTRL spans 0.904 to 1.039 V.

| Monte Carlo, tt, 40 samples | mean - 3 sigma | mean + 3 sigma | row |
|---|---|---|---|
| ratio_pct | -2.69 % | 1.97 % | met |
| ratio_trim_low_pct | -14.5 % | -10.0 % | met |
| ratio_trim_high_pct | 5.8 % | 10.6 % | met |
| pause_ns | -0.06 ns | 0.15 ns | met |
| step_mv | -0.26 mV | 2.14 mV | missed (worst sample 1.64 mV, a slave write start) |

## Open points

- The turn-on step over mismatch misses its 1.6 mV row and stays on the pending list until the sizing procs size the steering pairs for it.
- The precharge PMOS releases its channel charge when it turns off, 1 to 2 mV on the master at L = 0.35 um. This is a fixed offset of the start level, which the loop absorbs for the master and the trim for the slave. The bench ends the master precharge 2 ns before the discharge, as the control logic must, so that it is not counted as a turn-on step.
- VCAP_S carries 7.0 % of wiring capacitance against 5.8 % on VCAP_M (see the layout notes). The difference is inside the trim range.
