# Comparator sizing study

The study runs each comparator circuit at transistor level on the REF cycle of the locked
loop, and measures what the slope budget gives the comparators: the slave's effective trip
at each corner (0.50 %), its trip over mismatch at 3 sigma (0.70 %), and the input
capacitance's effect over the slope window (0.10 %). It also measures the mean current of
the whole block against its 13 uA item and the zeroing or stabiliser loop with its real
loads. `tclsh doc/studies/comparator.tcl` runs every attempt (about 10 minutes on six
cores) and writes `build/studies/comparator/report.txt` and `figures.csv`. The figures
below are from that run at commit 40ba2c3.

## Benches

Each attempt is a netlist in `doc/studies/comparator/` with the block's ports: both
register inputs, the zeroing phases, the bias, both outputs and the slave's loop break.
The bench header is the kit's combined model set at the point's process, resistor and
capacitor corner. The only ideal elements are the supplies, the 0.5 uA bias into the
block's own diode, the register ramp and the phase sources.

| bench | what it does | figures |
|---|---|---|
| ramp | two REF cycles; both inputs fall from VDD at (VDD/2)/Tref from 100 and 300 ns, run 20 ns past VDD/2 and are precharged 3 ns after REF falls; outputs loaded by an inverter | delay from the zeroing level's crossing to the output's mid-rail crossing, trip (input at that crossing less VDD/2) in mV and as -trip/(VDD/2), mean VDD current over 223 to 423 ns |
| loop | operating point in the zeroing state, loop opened at the stored gate (1 GH to close it for DC, 1 F to feed it) | DC loop gain, unity-gain frequency, phase margin |
| input capacitance | compare mode, slave input at 0.95, 0.75 and 0.55 VDD with 1 V of AC at 1 MHz | capacitance, and its effect over the slope window on a 270 fF slave node |
| mismatch | the ramp bench at tt with the kit's mismatch models, seeds 1 to 40 | slave trip mean and sigma, the zeroing level's sigma |

The trim aligns the slave's full scale (VDD to VDD/2) to Tref, so a linear change of the
input capacitance with voltage cancels over the 0.95 to 0.55 VDD window and only the
curvature counts. The capacitance share is computed from a parabola through the three
points.

The points are the seven locked corners and ff, 125 C, 1.98 V. The measurement procs are
in `tool/study.tcl` and tested on a behavioural stand-in in `tests/study.test`.

## Attempts

Attempt 1 was first run as the plan has it, with the early-threshold detector raising the
preamplifier tail from 0.5 uA to 4 uA. The replica preamplifier sits on the reference and
is always boosted, while a comparator idles at 0.5 uA with its register at VDD, so its
output idles above the boosted balanced level that the stabiliser holds the inverter at.
Every output was already high when the ramp started, at all eight points. The recorded
attempt 1 runs a fixed 4 uA tail instead. The plan's zeroing of the slave was not built on
this chain, because its corner figures already miss by a factor of 4 or more and zeroing
removes offset, not delay. Zeroing is built from attempt 3 on. Before the study script
existed, short decks on the kit's sky130.lib.spice chose this direction; they are not
kept, and no figure here comes from them.

| attempt | circuit | slave trip at the points, % | 3 sigma at tt, % | current, uA | phase margin, degrees |
|---|---|---|---|---|---|
| 1 | the plan: preamplifier with diode loads, starved inverter, stabiliser with replicas, fixed 4 uA tail | -42.36 to 10.71 | 11.89 | 20.5 to 112.5 | 73 to 117, loop gain below 1 at ss_cold_low |
| 2 | current-mirror comparator, no zeroing | 2.41 to 3.18 | 5.94 | 10.4 to 16.8 | no loop |
| 3 | attempt 2 zeroed on a coarse and a fine level, long single input switch (0.42/0.5) | 0.47 to 3.67 | 1.37 | 12.1 to 19.4 | 71 to 83 |
| 4 | attempt 3 with a 2 uA tail, 4:1 output mirrors, a wider input switch and a 2 % offset in the level | -8.96 to 2.05 | 1.10 | 6.8 to 13.9 | 62 to 108, loop gain below 1 at fs_hot_low |
| 5 | attempt 3 with a 3 uA tail, the wider input switch and the 2 % offset | -7.42 to 3.69 | 6.72 | 8.8 to 15.4 | 73 to 110, loop gain below 1 at fs_hot_low |
| 6 | attempt 3 with a shorter input switch (0.42/0.35) | -8.59 to 2.58 | 1.37 | 12.1 to 19.4 | 74 to 83, loop gain below 1 at fs_hot_low |
| 7 | attempt 3 with the split input switch, its middle on the coarse level | -0.60 to 2.34 | 1.51 | 11.9 to 19.4 | 68 to 83 |
| 8 | attempt 7 with a 1.41 by 400 um zeroing divider | -0.32 to 2.44 | 0.66 | 12.2 to 19.8 | 69 to 83 |
| 9 | attempt 8 with a 1.0 um coarse switch | 0.06 to 3.65 | 0.72 | 12.5 to 19.8 | 69 to 83 |
| 10 | attempt 9 with a 1.0 um fine switch, the split switch's middle held at VSS, a zeroing level for each comparator, zeroing 35 ns after REF falls | 1.84 to 3.48 | 0.36 | 12.1 to 19.2 | 77 to 83 |
| 11 | attempt 10 with the zeroing levels 2.66 % above VDD/2 | -0.51 to 2.93 | 0.37 | 12.1 to 19.3 | 76 to 83 |
| 12 | attempt 11 with a 2.0 um fine switch and phases of 10 and 20 ns | -0.63 to 0.30 | 0.47 | 12.6 to 19.9 | 77 to 84 |
| 13 | attempt 12 with the zeroing levels 2.50 % above VDD/2 | -0.48 to 0.38 | 0.47 | 12.6 to 19.9 | 77 to 84 |

The slope shares are met together only from attempt 12 on, and attempt 13 centres the
corner spread. The current item and the capacitance share are met by no attempt. In
attempt 1 the stabiliser runs out of range at ff_hot_high, where the trip is +419 mV.

## Attempt 13

| point | delay, ns | trip, mV | slope equivalent, % | master trip, mV | current, uA | loop gain, dB | unity gain, MHz | phase margin, degrees | input C at 0.95/0.75/0.55 VDD, fF | C share, % |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.70 | 0.6 | -0.07 | 0.6 | 14.7 | 33.8 | 55 | 81 | 15.5 / 11.2 / 11.8 | 0.167 |
| ss_cold_low | 3.48 | -3.0 | 0.38 | -3.0 | 12.6 | 34.3 | 37 | 77 | 17.5 / 11.8 / 10.7 | 0.155 |
| ss_hot_low | 3.05 | -1.9 | 0.24 | -1.9 | 14.1 | 33.5 | 37 | 81 | 16.8 / 11.8 / 12.4 | 0.184 |
| ff_hot_low | 2.48 | 2.2 | -0.27 | 2.2 | 17.9 | 31.2 | 54 | 81 | 12.7 / 11.1 / 12.1 | 0.086 |
| ff_cold_high | 2.23 | 4.7 | -0.48 | 4.7 | 16.0 | 32.7 | 77 | 80 | 12.8 / 10.7 / 11.1 | 0.086 |
| sf_cold_high | 2.85 | -1.0 | 0.10 | -1.0 | 14.6 | 33.8 | 57 | 84 | 17.3 / 11.1 / 10.7 | 0.194 |
| fs_hot_low | 2.29 | 3.8 | -0.47 | 3.8 | 18.4 | 32.6 | 48 | 78 | 12.2 / 11.5 / 12.6 | 0.059 |
| ff_hot_high | 2.54 | 1.5 | -0.16 | 1.5 | 19.9 | 32.0 | 58 | 80 | 11.9 / 10.9 / 11.7 | 0.059 |

Over 40 samples at tt the slave's trip has a mean of -0.021 % and a sigma of 0.158 % (0.47 % at 3 sigma, 4.3 mV), and the zeroing level a sigma of 0.86 mV.

The zeroing loop's output, the stored gate, sits 0 to 8 mV above its zeroing level
(0.837 to 1.020 V over the points), which is the comparator's own offset. The output
node o1 sits at the same voltage while zeroing, well inside the range where its mirrors
stay saturated.

Moving the slave's zeroing 30 ns after the master's
(`tclsh doc/studies/comparator.tcl -attempts 13 -samples 0 -offset 30`) moves its trip by
at most 0.006 % at seven points and by 0.26 % at ss_cold_low, where both zeroings share
the coarse level.

## What the attempts showed

- The plan's chain (attempt 1) has its trip set by the starved inverter against a replica,
  and the stabiliser runs out of range at ff, 125 C, 1.98 V. Its delay is 2.5 to 11 ns and
  its 3-sigma trip is 11.9 %.
- Mirroring both halves of the pair onto one node (attempt 2) takes the inverter threshold
  out of the trip and gives the tightest delay spread of the early attempts (2.4 to 3.2 %),
  but 5.9 % at 3 sigma without zeroing.
- Zeroing the whole chain (attempt 3) needs the input gate to leave the register, and each
  zeroing then kicks the level that it zeroes on. A coarse level of its own takes that kick.
- lvt switches leak at 125 C. A stronger input switch (wider in attempts 4 and 5, shorter in 6) opened the zeroing
  loop at fs_hot_low, and a long one (attempt 3) conducts too little at ss, -40 C, 1.62 V.
  The split input switch with its middle held at VSS (attempt 10) does both.
- The zeroing level's divider sets the trip sigma once the comparator is zeroed: 4.8 mV
  with 0.35 by 100 um resistors (attempt 7), 1.2 mV at 1.41 by 400 um (attempt 8).
- At ss_cold_low the 0.42 um nlvt zeroing switches do not settle in 13 and 7 ns. The step
  that the fine phase leaves raises the zeroing level and hides part of the delay there
  (attempt 8 against attempt 9). Wider switches and phases of 10 and 20 ns (attempt 12)
  settle it.
- The delay itself, 2.2 to 3.5 ns, is centred by placing the zeroing levels 2.5 % above
  VDD/2 (attempt 13). What is left is the spread over the points, inside 0.50 %.

## Not done

- The bias is the bench's fixed 0.5 uA; the tile's VGS/R bias moves about 10 % at the
  corners (R11), and the delay moves with it.
- The register is an ideal ramp, so kickback into the 250 fF slave node and the kit's
  layout parasitics are not in these figures. The trip bench on the extracted tr_comp
  (the next issue) measures both.
- The phase dependence of C12 was run at one offset, not swept over the REF cycle.
- The slave's user mode (SET_S, write, hold, read) is not run here; the current is that of
  both comparators in REF cycles, the case with CAL_S high.

## Second round

A third review of attempt 13, with decks and seeds that the project does not use, found six
cases where the circuit does not behave as the first round reports (Z1 to Z6 in the shared
design review). The second round runs attempt 13 and four later attempts on benches that
count REF cycles to convergence, start from power-up, run the slave's user operation, feed
the tails from the tile's bias cell and sample mismatch at three points.
`tclsh doc/studies/comparator_round2.tcl` runs them (about 100 minutes on eight cores) and
writes `build/studies/round2/report.txt` and `figures.csv`. The figures below are from that
run at commit 207c5b0 for attempts 13 to 17 and at commit 5e0022b for attempt 18
(`-attempts 18`), with the report taken again from the kept runs at commit 7dd5bbf
(`-run 0`), whose convergence rule no longer takes a slow drift in small steps for
convergence.

### Benches

The points are the first round's eight and two crossings of the specification's ranges,
where the resistor and capacitor corner is set against the transistors: ss, -40 C, 1.62 V
with low R and C (`ss_cold_low_rc_low`) and ff, 125 C, 1.62 V with high R and C
(`ff_hot_low_rc_high`). The tails are fed by the bias cell of `size_bias` at schematic
level, with its resistor at the point's corner and its own supply, so that the block's
current and the bias current are read apart. The only ideal elements are the supplies, the
master's ramp, the slave's discharge sink and the phase sources.

| bench | what it does | figures |
|---|---|---|
| cycles | 12 REF cycles with CAL_S high, g2 of both comparators from 0 V. Each REF low zeroes both comparators (from 35 ns after REF falls in attempt 13, from 15 ns in the later attempts), each REF high discharges the master's input (an ideal ramp) and the slave's register (the MIM and precharge device of `design/tile.tcl`, an ideal sink at (VDD/2)/Tref) | the trip of every cycle, the cycle from which the slave's trip moves less than 0.02 % of slope from one cycle to the next (at most 12), the converged trip and the first ramp's |
| user mode | the same run goes on with CAL_S low: the master keeps cycling and the slave idles 2 us without zeroing. SET_S then rises 70 ns into a REF high, the slave zeroes from 2 ns after it, and 1 ns after SET_S falls a 50 ns write, a 20 ns hold and a read follow | the register's distance from VDD at the write start (0.5 mV, Z1), the trip of the read against the converged trip (0.1 %, Z2) |
| power-up | the cycles run again from g2 50 mV below and above each comparator's converged stored gate | cycles until the slave's trip stays within 0.05 % of the converged trip, from each of the three starts |
| mismatch | the cycles and user-mode run with the kit's mismatch models, seeds 1 to 40, at tt, ss_cold_low and ff_cold_high, with a 100 ps step limit instead of 50 ps | mean, sigma and mean plus and minus 3 sigma of the slave's converged and user-mode trip, the worst converged and first-ramp trip of either comparator |
| loop, input capacitance | the first round's benches, with the bias cell | phase margin, capacitance share |

The block's current is its supply's mean over the last REF cycle of the calibration, read
at ff_hot_high against the plan's 19.0 uA item. The area is estimated by `tool/area.tcl`
from the attempt's netlist, every transistor, resistor and MIM as the kit's Magic
generator draws it with its guard ring, the MIMs above the devices, and 1.25 for placement
and routing. For one half of a zeroing divider (1.41 by 780 um) the hand calculation from
the generator's numbers, 20 legs of 37.66 um in a 39.58 by 42.00 um cell, gives 1,662 um2
and the tool the same (test area-1.0).

The measurement procs (`converge`, `settle`, `user_mode`, `worst_trip` in `tool/study.tcl`,
`cycles_figures` in the study script) are tested on behavioural stand-ins in
`tests/study.test` and `tests/study_script.test`.

### Attempts

Attempt 13 was rerun first, as the first round left it. Attempts 14 to 17 each change one
thing that the third review pointed at, and attempt 18 centres the result. No attempt meets
every share.

| attempt | change and reason | converged slave trip over the ten points, % | 3 sigma at tt, ss_cold_low, ff_cold_high, % | isolated against converged, % | current at ff_hot_high, uA | area, um2 |
|---|---|---|---|---|---|---|
| 13 | rerun with the bias cell | -0.74 to +0.89 | 0.71, 1.46, 0.56 | up to 0.21 | 18.8 | 10,048 |
| 14 | phases of 20 and 40 ns from 15 ns after REF falls and SET_S of 80 ns, so that the coarse phase completes at ss_cold_low and the precharge outlasts the zeroing (Z1, Z6) | -0.49 to +1.30 | 0.74, 1.70, 0.56 | up to 0.08 | 19.5 | 10,048 |
| 15 | the coarse level 2.5 % above VDD/2 like the fine levels, so that the fine phase moves the input gate less (Z2) | -0.51 to +1.25 | 0.74, 1.58, 0.57 | up to 0.07 | 19.5 | 10,048 |
| 16 | a master of 6 tail units on a small level of two res_xhigh_po_0p35, because the master is held only to the trip row (Z4, Z5) | -0.51 to +1.24 | 0.80, 1.63, 0.59 | up to 0.06 | 18.1 | 6,389 |
| 17 | stored-gate MIMs of 14 by 14 um, to halve the feedback switch's charge on the stored gate | -0.60 to +1.21 | 0.79, 2.07, 0.60 | up to 0.08 | 18.1 | 6,389 |
| 18 | attempt 15 with the bias cell's VGS device chosen for the simulated resistor too, and every level 2.80 % above VDD/2, the middle of attempt 15's trips with that bias (Z3) | -0.77 to +0.71 | 0.74, 1.72, 0.57 | up to 0.06 | 21.6 | 10,048 |

The slope shares are 0.50 % at a corner and 0.70 % at 3 sigma, the isolated zeroing is held
to 0.1 %, and the plan's items are 19.0 uA and 4,500 um2. The area is the estimate of
`tool/area.tcl`. The bias cell draws another 1.1 to 1.3 uA at ff_hot_high, which the plan
counts in its bias item.

## Attempt 18

Attempt 18 is the circuit that tr_comp draws. Its trip, delay and current at the ten points
(trip on the converged cycle, start and difference in the user operation):

| point | trip, % | trip, mV | cycles | first ramp, % | master, mV | delay, ns | current, uA | bias, uA | write start above VDD, mV | against calibration start, mV | isolated against converged, % | power-up cycles from 0 V, -50 mV, +50 mV | phase margin, degrees |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.127 | 1.15 | 4 | -0.198 | 1.60 | 2.73 | 17.4 | 0.497 | 2.57 | 0.10 | -0.018 | 2/1/1 | 81.1 |
| ss_cold_low | 0.330 | -2.67 | 5 | 0.545 | -2.01 | 3.20 | 15.6 | 0.497 | 0.75 | 0.65 | 0.011 | 2/1/1 | 76.9 |
| ss_hot_low | 0.711 | -5.76 | 4 | 0.761 | -5.33 | 3.62 | 13.2 | 0.360 | 1.83 | 0.36 | 0.018 | 1/1/1 | 82.3 |
| ff_hot_low | -0.120 | 0.97 | 4 | -0.224 | 1.51 | 2.67 | 19.0 | 0.449 | 3.01 | 0.05 | -0.042 | 2/1/1 | 81.1 |
| ff_cold_high | -0.770 | 7.62 | 4 | -0.867 | 8.12 | 2.01 | 22.8 | 0.651 | 3.24 | 0.03 | -0.047 | 2/2/2 | 79.4 |
| sf_cold_high | 0.112 | -1.11 | 5 | 0.067 | -0.52 | 2.96 | 16.5 | 0.457 | 2.12 | 0.16 | -0.009 | 1/1/1 | 83.7 |
| fs_hot_low | -0.603 | 4.89 | 4 | -0.698 | 5.31 | 2.23 | 21.9 | 0.538 | 3.15 | 0.06 | -0.032 | 2/1/1 | 77.5 |
| ff_hot_high | -0.047 | 0.46 | 4 | -0.153 | 1.11 | 2.68 | 21.6 | 0.461 | 3.99 | 0.03 | -0.063 | 2/2/2 | 80.7 |
| ss_cold_low_rc_low | 0.025 | -0.20 | 4 | -0.316 | 0.55 | 2.80 | 20.5 | 0.685 | 1.68 | 0.36 | -0.056 | 3/3/3 | 71.5 |
| ff_hot_low_rc_high | 0.416 | -3.37 | 4 | 0.525 | -2.93 | 3.32 | 15.2 | 0.317 | 2.27 | 0.11 | 0.025 | 2/2/2 | 84.3 |

Over 40 samples the slave's converged trip has a sigma of 0.247 % at tt (0.74 % at 3 sigma),
0.573 % at ss_cold_low (1.72 %) and 0.190 % at ff_cold_high (0.57 %). In user mode the
sigmas are 0.232, 0.362 and 0.183 %. At ss_cold_low one sample (seed 7) converges to
-27.1 mV, 3.34 %, in every attempt from 14 on, with its master at 1.1 mV and its stored gate
at the level. Without it the sigma there is 0.322 %. Its first ramp is at -60.8 mV, beyond
the 45 mV trip row, and the converged trips of all samples lie within 27.1 mV. The input
capacitance share is 0.05 to 0.20 %.

## What the second round showed

- The bias cell moves the trip by about 0.16 % of slope per 10 % of bias. In ngspice the
  res_xhigh_po keeps its 25 C value, so the first bias cell gave 0.25 to 0.73 uA over the
  ten points, and the corner spread of attempts 13 to 17 follows it: ss_hot_low and
  ff_hot_low_rc_high, the two points with the least bias, are the latest. A VGS device
  chosen for both resistor models (attempt 18) narrows the bias to 0.32 to 0.69 uA and the
  trips to -0.77 to +0.71 %, still 1.48 % wide against the 1.0 % that the corner share
  allows.
- Phases of 20 and 40 ns (attempt 14) settle every point in 3 to 5 REF cycles from g2 at 0 V,
  and in attempts 14, 15, 16 and 18 the first ramp after power-up trips at every point and
  in every sample at the three mismatch points. With 10 and 20 ns (attempt 13) the first ramp does not trip at two points and
  in two to four samples, and its worst is -208 mV.
- The isolated zeroing differs from the converged one by up to 0.21 % with attempt 13 and by
  at most 0.08 % from attempt 14 on, so the level's memory is within its limit once the coarse
  phase completes.
- The write starts above VDD in every attempt from 14 on, by 0.75 to 4.0 mV, because the
  precharge device's gate lifts the register as it turns off. The calibration discharge
  starts the same way, and the two starts differ by at most 0.65 mV (ss_cold_low). With
  attempt 13's 40 ns SET_S the write started 6.8 mV below VDD at ss_cold_low.
- Mismatch at ss_cold_low stays at 1.5 to 2.1 % at 3 sigma in every attempt. The sample
  that carries most of it has its stored gate at the level, so its zeroing loop settled,
  and the cause of its late trip was not found. The larger store (attempt 17) does not
  help and slows the first zeroing, whose first ramp then misses in 11 to 24 of 40 samples.
- The small master (attempt 16) saves 1.4 uA and 3,660 um2 and keeps the master within
  13.6 mV over the samples. It is not carried into attempt 18, whose bias cell raises the
  current at ff_hot_high by 3 uA. Its two dividers of 1.41 um res_xhigh_po are 6,800 um2
  as the kit's generator draws them.

## Not done in the second round

- No attempt meets the corner share, the mismatch share at tt and ss_cold_low, the current
  item or the area item. These stay on signoff/pending with attempt 18's figures.
- The bias cell's resistor keeps its 25 C value in ngspice. Silicon would give 0.38 to
  0.70 uA over the eight points by the kit's coefficients, and the study was not run that way.
- The register is a MIM with the design's precharge device and an ideal sink. Its
  parasitics beyond the MIM and the kickback into the extracted node come with the trip
  bench on the drawn cell.
- The study's netlists are not extracted, and the trip bench on tr_comp decides the delay
  after extraction.
