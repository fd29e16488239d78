# Sizing of the registers and comparators

The sizes of tr_regs come from `tclsh tool/kuslope.tcl size` (`make design`), which reads the sizing input `design/spec.tcl` and the device tables and writes `design/tile.tcl`. Every view of tr_regs is built from that file. A fresh result is written to `build/design/tile.tcl` by `make`, with a per-point report in `build/design/sizing.txt`, and sign-off checks that the committed file equals it.

Each step is a proc in `tool/sizing.tcl` that takes dicts and returns a dict, so it can be called alone. A step that finds no solution stops with the point and the constraint that failed, and nothing is written.

| step | chooses | constraint at every point | picks |
|---|---|---|---|
| `size_register` | MIM unit, M3 unit W/L | lock CTRL 100 mV inside the transconductor's output range, S at most 6.5 per V, M3 saturated at the end of the discharge with 50 mV to spare | least worst-case S, then the smaller gate |
| `size_slave` | fixed slave unit, M3T | slave at least 10 % below its target with M3T off and at least 10 % above with TRIM_S = CTRL_S; slave/master ratio at 3 sigma at most 4 % | widest fixed unit; the M3T with the least excess range |
| `size_switches` | precharge PMOS, M2/M2B pairs | recharge to within 1 mV of VDD in the window (93 ns master, 40 ns SET_S slave); the master back from 0.4 VDD to within 10 mV of VDD in the 10 ns before the zeroing, and its off leakage at 125 C at most 0.1 % of its current; slave hold leakage over 500 ns at 125 C inside 0.15 ns; M3 saturated, turn-on step before mismatch at most 1.6 mV | smallest PMOS gate; the pair with the least step at 3 sigma |
| `predict_current` | | | registers' supply current, M3 always on |

The points are the five process corners, -40/27/125 C and 1.62/1.80/1.98 V, with the MIM at its own low and high corner (90 points). The MIM unit is the largest square on a 0.1 um grid whose four units stay inside the 1 pF of the current budget. If the ratio sigma of the slave needs more M3 gate area than the chosen unit has, `size` runs the register step again with that area as a floor.

## Models

- **Lock CTRL.** The master current is C (VDD/2)/Tref, with C the MIM plus 6.0 % (master) and 8.0 % (slave) of wiring, the figures of the extracted tr_regs (59.6 fF and 19.8 fF). The register falls from 0.95 to 0.55 VDD in the slope window. M2 holds the sink at VDD - VGS2 while the register is above it, and CTRL is solved so that the harmonic mean of M3's current over the window is the target. M2's VGS is looked up at the tables' highest body bias (0.4 V), below its real 0.7 to 1.2 V, which puts the sink about 0.1 V high. At L = 8 um this moves M3's current by well under 1 %.
- **Saturation.** VDSAT is taken as 2/(gm/ID) and M3's VDS at the end of the discharge (register at VDD/2) comes from M2 in triode, solved on the table.
- **Ratio sigma.** sigma(VT) is the kit's `sw_mm_vth0` of nfet_01v8 (3.356 mV um) over sqrt(WL), with the length, width and area factors of the kit's delvto expression. The ratio sigma is S sqrt(sigma_slave^2 + sigma_unit^2/N).
- **Recharge.** The PMOS current from the table is integrated in VDS from VDD/2 down to the table's lowest VDS, and below that the device is a linear conductance.
- **Precharge before the zeroing.** The threshold that each comparator stores follows the registers' voltage when its zeroing starts, because the charge that the registers and input gates dump on the shared coarse level reaches the fine levels (tr_comp notes, section "The drawn cell"). The master's 1 pF dominates that charge, so its precharge must bring it from 0.4 VDD, the lowest a register may be while its input switch is on, to within 10 mV of VDD in the 10 ns from the precharge start to the zeroing. Its off device may leak at most 0.1 % of its current at 125 C with VDD/2 across it, which rules out L = 0.15 um at that width. A wider slave device would move the slave's slope by its turn-off kick about as much as it gains in trip, so the slave keeps its own rules. Its zeroing in user mode starts as far into its precharge as in calibration (`start_ns`, 10 ns after SET_S rises), which the step checks.
- **Turn-on step.** The step is the gate swing through M2's overlap (cgdo 0.245 fF/um times VDD), plus M2's channel charge (Cox W L times 0.045 V), plus the VT difference of M2 and M2B on the sink at 3 sigma. The sink holds 20 fF (master) and 5 fF (slave) besides the pair, from the extracted SINK_M and SINK_S and the M3 drains. The 0.045 V was fitted to the regs bench at ff_cold_high with both pairs at 1.2/0.25 (attempt 1 below). The first two parts set the step before mismatch, which must stay inside own_step.

## Result

The committed result has M3 units of 1.0/8 um, a fixed slave unit of 0.91/8 um and M3T of 0.5/16 um, the same capacitor and M3 as the hand sizes. The switches changed: M2/M2B are 0.84/0.5 (master) and 0.5/0.5 (slave), and the precharge PMOS are 5.0/0.18 (master) and 0.6/0.25 (slave). Over the 90 points the lock CTRL spans 0.884 to 1.102 V and S spans 2.96 to 6.23 per V. The predicted slave/master ratio at 3 sigma is 3.19 % at the worst point and 2.25 % at tt. The master recharges in 9.5 ns at the slowest point, comes back from 0.4 VDD to within 10 mV of VDD in 7.2 ns (sf, -40 C, 1.62 V, MIM high) and leaks 0.24 of its share. The slave recharges in 36.4 ns and its hold leakage uses 0.57 of its share.

The loop's fine step must keep half a step times S inside the 0.25 % dither share, so with S up to 6.2 per V it must stay below 0.8 mV. The transconductor's output range is taken as 0.25 V from each rail until tr_gm is drawn.

## Prediction against simulation

`make check-sizing` runs `signoff sim signoff/kuslope.toml regs --samples 0` on the extracted tr_regs, reads the lock CTRL found by the bench's search and the master sink current (`i_master_ua`, the VDD current while the master dumps), and compares them with `predict_lock`. A miss is more than 30 mV or 15 %. `make check-sizing GRID=1` does the same on the 45-point grid (each process at its locked corner's MIM and resistor corner).

The run on commit b865d02 gave, at the locked corners:

| corner | predicted CTRL, V | simulated CTRL, V | predicted current, uA | simulated current, uA |
|---|---|---|---|---|
| tt | 0.9744 | 0.9749 | 9.488 | 9.501 |
| ss_cold_low | 0.9935 | 0.9925 | 9.684 | 9.702 |
| ss_hot_low | 1.0407 | 1.0392 | 9.684 | 9.661 |
| ff_hot_low | 0.9017 | 0.9045 | 7.471 | 7.552 |
| ff_cold_high | 0.9224 | 0.9244 | 9.131 | 9.219 |
| sf_cold_high | 0.9682 | 0.9674 | 11.837 | 11.781 |
| fs_hot_low | 0.9690 | 0.9719 | 7.471 | 7.555 |

On the 45-point grid of the same commit the largest differences were 3.7 mV and 1.2 % (fs, 125 C, 1.98 V), and there was no miss.

Other predictions were compared with the `signoff run` of the same commit and with separate ngspice runs:

| figure | predicted | simulated | where |
|---|---|---|---|
| slave with M3T off, tt | -11.01 % | -11.02 % | regs bench, ratio_trim_low_pct |
| slave with TRIM_S = CTRL_S, tt | +12.92 % | +12.91 % | regs bench, ratio_trim_high_pct |
| slave with M3T off, ss_cold_low | -11.68 % | -10.76 % | regs bench |
| slave with TRIM_S = CTRL_S, ss_cold_low | +10.73 % | +12.00 % | regs bench |
| slave/master ratio at 3 sigma, tt | 2.25 % | 2.28 % | regs bench, 40 samples (mean +0.04 %) |
| master M3 current at the predicted CTRL, tt | 9.488 uA | 9.482 uA | `tests/sizing_sim.test`, devices without wiring |
| master sink with the register at VDD, tt | 0.876 V | 0.810 V | `tests/sizing_sim.test` |
| master sink with the register at VDD/2, tt | 0.790 V | 0.763 V | `tests/sizing_sim.test` |
| slave recharge, 0.6/0.25 on 297 fF, ss, -40 C, 1.62 V | 34.5 ns | 34.7 ns | `tests/sizing_sim.test` |
| off slave precharge at 0.729 V, ff, 125 C | 108 pA | 102 pA | `tests/sizing_sim.test` |
| master return from 0.4 VDD to 10 mV, 5.0/0.18 on 1196 fF, sf, -40 C, 1.62 V | 7.22 ns | 7.12 ns | `tests/sizing_sim.test` |
| off master precharge at 0.99 V, ff, 125 C, 1.98 V | 2.19 nA | 2.44 nA | `tests/sizing_sim.test` |

The supply current of `predict_current` (15 uA at most, at sf, 125 C, 1.98 V with the MIM high) has no simulated counterpart yet, because the regs bench feeds the slave dump from an ideal follower. It is compared when the tile bench exists.

## Steering pairs

The step model was reached in three recorded attempts, each checked with `signoff run`.

| attempt | model | pairs chosen (master, slave) | own_step at the corners | own_step_mc |
|---|---|---|---|---|
| hand sizes | none | 0.6/0.25, 0.6/0.25 | 0.55 to 1.09 mV | 2.14 mV |
| 1 | overlap and channel charge cancelling, plus mismatch | 1.2/0.25, 1.2/0.25 | 1.48 to 2.58 mV, five corners over 1.6 mV | 3.17 mV |
| 2 | overlap and channel charge adding, step before mismatch limited to 1.6 mV | 0.84/0.5, 0.5/0.5 | 0.59 to 1.09 mV | 1.92 mV |

Attempt 1 showed that the overlap charge does not cancel against the channel charge, so a wide pair raises the step at every corner. Attempt 2 keeps the pair narrow and long, which lowers the VT mismatch at little overlap. own_step_mc was still 0.32 mV over its row. The tr_regs notes, section "Turn-on step", give a hand calculation of the step from its parts and the attempts that followed. The model here lacks two of those parts: the wiring from DIS onto the register, and the break between the complementary DIS edges, which costs the slope times about 0.09 ns at 0.2 ns edges. The slave's DIS edges of 0.4 ns met the row, so the steering pairs are unchanged. No dummy switch is written, because every attempt with one broke own_pause.

In attempt 2 own_pause at ss_cold_low rose from 0.011 ns to 0.099 ns, still inside 0.2 ns. The slave's 36.4 ns recharge in its 40 ns SET_S window is the likely cause and is the tightest margin of the result.

## Comparators and the zeroing loop

The comparator's circuit is the study's attempt 13 (doc/tr_comp.md). The sizing input's
`comparator` section holds its fixed devices, the candidates and the shares, and two steps
in `tool/comparator.tcl` choose the rest and predict the figures at the study's eight points.

| step | chooses | constraint at every point | picks |
|---|---|---|---|
| `size_comparator` | tail units (4, 6 or 8 of 1/2 um at 0.5 uA) and output mirror ratio | slave slope-equivalent trip within 0.50 %, current within 13 uA, input capacitance within 0.10 % of slope, 3-sigma trip within 0.70 % at tt | least worst trip plus 3-sigma trip, then the lower current |
| `size_stabiliser` | stored-gate MIM (5 to 14 um square) | phase margin at least 60 degrees, 5 loop time constants inside the 30 ns of zeroing, switch charge on the store at most 2 mV | smallest MIM |

A share that no candidate meets stops the step with the share and the point, unless the
sizing input lists it under `out_of_reach` with the study's figure. Then the step keeps the
candidate nearest to the slope shares and reports the miss. The current and the input
capacitance shares are listed there.

- **Delay.** o1 starts at VDD and falls to the NOR's threshold (solved on the tables). The
  pair's current difference is the tail times tanh(gm x / tail), with gm from the tables
  at balance, and each output mirror stops within about 0.1 V of its rail. The mirror nodes
  and the input switch add their time constants. The sum is scaled by `delay_fit`, 0.752,
  which makes tt equal the study.
- **Trip.** The delay as a share of Tref, less the zeroing level's 2.5 % offset.
- **Current.** Each tail idles at 4 uA, is balanced (2.5 times the tail with a ratio of 2)
  while zeroing and for twice the delay near the trip, and the far half carries the whole
  tail from the trip until the precharge. The off lvt pfet of the NOR adds its leakage. The
  divider currents follow the kit's res_xhigh_po equations at the point's resistor corner
  and temperature.
- **Mismatch.** The zeroing level's two resistors with the kit's mismatch coefficient over
  sqrt(WL), and the output node's offset over the loop gain. 0.90 mV is predicted and the
  study's 40 samples give 1.42 mV for the trip and 0.86 mV for the level alone. The kit's
  coefficient gives 4.97 mV for the 0.35 by 100 um divider of attempt 7, where the study
  measured 4.8 mV.
- **Loop.** The store sets the dominant pole, because o1 drives it through the feedback
  switch as a current. The mirror nodes give the next poles, the far half of the pair
  through two of them, and the switch splits o1's own capacitance off.
- **Input capacitance.** The input switches' channels and drains and the pair's gate, whose
  gate-source part the tail bootstraps while the pair is steered.

### The drawn cell

`design/tr_comp_extracted.tcl` is written by `make comparator-table` from two runs of the trip
bench at the seven locked corners, one on the schematic and one on the extracted tr_comp, and
from the extracted netlist's wiring per node. `load_spec` reads it where the sizing input's
`comparator extracted` names it, and two steps use it.

- **Levels.** A level offset moves the slave's slope-equivalent trip about one for one, so the
  design's fine and coarse offsets are the table's offset plus the middle of its extracted
  slave trips: 5.88 % plus the middle of -1.75 to +2.23 %, 6.12 %. The table is the one taken
  with the levels at 5.88 % (doc/tr_comp.md, "The drawn cell").
- **Loop.** `loop_point` adds the wiring of d1, d2, d5, o1 and g1 to their nodes
  (`drawn_nodes`), and the feedback switch's nfet and pfets in parallel to the switch's pole.
  With it `size_stabiliser` keeps the 14 um store and predicts 68.8 to 75.3 degrees over the
  locked corners (68.8 at ss_cold_low). The loop bench on the extracted cell gives 68.9 to
  78.6 degrees, 68.9 at ss_cold_low (signoff run on commit f0a0280). The model's unity-gain
  frequency is 24.3 to 34.7 MHz against the bench's 13.1 to 39.3 MHz; it still leaves out the
  switch's resistance in series with the store.

In `build/design/sizing.txt` the delay, trip, current and capacitance columns are still the
schematic's at the sizing input's 2.80 % levels, and the loop columns hold the wiring.

`make check-sizing` ends with `tclsh tool/kuslope.tcl check-comparator`, which runs the
study on the design file's block (`-attempts design -samples 0`) and compares delay and
current within 15 % and phase margin within 10 degrees at the seven locked corners. Each
miss must be a `sizing:comparator:POINT:FIGURE` row on signoff/pending. The study's first-round
ramp bench runs the design's block with the design's phases (20 and 40 ns from 15 ns after
REF falls) and an ideal 0.5 uA bias. The run with the native switches and the levels at
5.88 % gave:

| corner | predicted delay, ns | study delay, ns | predicted current, uA | study current, uA | predicted margin, degrees | study margin, degrees |
|---|---|---|---|---|---|---|
| tt | 2.798 | 2.694 | 14.89 | 16.02 | 84.3 | 85.6 |
| ss_cold_low | 2.745 | 3.218 | 14.15 | 14.19 | 83.0 | 83.8 |
| ss_hot_low | 2.985 | 3.104 | 14.99 | 15.38 | 84.1 | 85.7 |
| ff_hot_low | 2.972 | 2.249 | 17.17 | 19.76 | 84.6 | 85.7 |
| ff_cold_high | 2.635 | 2.143 | 15.11 | 17.43 | 84.4 | 85.3 |
| sf_cold_high | 2.846 | 3.045 | 14.48 | 15.73 | 84.8 | 87.0 |
| fs_hot_low | 2.750 | 2.077 | 18.18 | 20.65 | 83.8 | 84.2 |

The delay misses at the three fast corners (+23.0 to +32.4 %) and is on signoff/pending there:
the model overstates it, and its fit has not been taken again since the switches changed. The check also compares the predicted trip sigma with the trip bench's 40 samples at tt
in the sign-off run on commit f0a0280: 0.905 against 5.56 mV, on signoff/pending as
`sizing:comparator:tt:trip_sigma_mv`.

The delay model is fitted at tt and follows the study within 15 % at six corners. It puts
ss_cold_low level with tt where the study is 0.5 ns slower, and makes ff_hot_low and
fs_hot_low slower than tt where the study makes them faster. The current model has no crowbar current in the NOR
and the inverters and is 1 to 12 % low. The input capacitance model gives 8.4 to 9.1 fF
against the study's 10.7 to 17.5 fF and misses the rise at 0.95 VDD, so its window figure
(0.02 %) is far below the study's 0.06 to 0.19 %.

## SET_S width

When the slave's zeroing ends, its input gate, charged to the zeroing level, joins the
precharged register through the input switches and pulls it down. The register must be back
within 0.5 mV of VDD before SET_S falls, or the write starts low (Z1 in the shared design
review). `set_width` in `tool/comparator.tcl` takes the kick as charge sharing of the gate
node (the pair's gate and three switch drains) with the register and wiring, plus half the
channel charge of the two input switches, and the precharge time from that kick to 0.5 mV
with the `recharge_time` of the precharge devices. SET_S is the zeroing's start (10 ns),
both phases and that time, rounded up to 5 ns, at the slowest point. It is written to the
design file as `stabiliser set_min_ns`.

The kick at ss_cold_low is 31 mV by the model, against 41 mV in the third review's deck.
With attempt 13's phases, 8 ns remain after the zeroing, and the model takes 7.1 ns to come
within 6.8 mV of VDD. The study's cycles bench for attempt 13 at ss_cold_low (commit
886542e, the run of the second round) gives 6.76 mV after 8 ns.

## Bias

The comparator tails come from a VGS/R cell, sized by `size_bias` in `tool/bias.tcl`. An
nfet_01v8_lvt (4 units of 3/2 um) holds its VGS across a res_xhigh_po_0p35 through an
nfet_01v8 follower, a pfet_01v8_lvt mirror returns the resistor's current to the VGS device
and copies it into the comparator's diode, and a startup sense pulls the mirror on while
the follower's gate is low. A 10/10 um MOS capacitor on the VGS device's drain holds the
loop's phase margin at 77 to 81 degrees over the study's ten points
(`tclsh doc/studies/bias_loop.tcl` on commit 94d2965). The prediction is I = VGS/R,
iterated, with VGS from the tables and R from the kit's res_xhigh_po equations. A test
compares it at tt with a hand calculation from the excerpt's numbers.

ngspice does not apply the kit's temperature coefficients to the res_xhigh_po body, which
is an `r=` expression, so in simulation the resistor keeps its 25 C value at every
temperature. `size_bias` therefore predicts two currents: with the coefficients, as silicon
would give, and without them, as every ngspice run of the project gives. It chooses the
VGS device among the sizing input's candidates whose worse spread of the two is least,
with the resistor length that gives 0.5 uA at tt (113.4 um). That gives 0.38 to 0.70 uA
with the coefficients and 0.36 to 0.65 uA without them over the eight comparator points.
The first choice, by the silicon figure alone (4 units of 7/0.5 um), gave 0.25 to 0.73 uA in
the study's runs, and the hot points lost a third of their bias. The study and sign-off
judge the simulated figure.

## Limits

- The tables hold channel quantities only, so junction leakage is not in the hold check.
- The step model is fitted to one bench run and ranks pairs by a sum of parts that partly cancel, so it overstates the step at 3 sigma (3.31 mV predicted for the slave against 1.92 mV simulated).
- The sink and wiring capacitances in `design/spec.tcl` are from the extracted layout of the hand sizes. The new layout has the same footprint and gives 59.6 fF and 19.8 fF on VCAP_M and VCAP_S again.
