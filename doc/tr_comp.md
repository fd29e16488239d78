# tr_comp: comparators and their zeroing

The master and slave comparators decide where every discharge ends. Each one is a
current-mirror comparator whose offset is zeroed on a divider level before every
discharge. This note replaces the comparator part of the plan (a preamplifier with
diode loads, a starved inverter and a trip stabiliser with a replica and an amplifier).
The sizing study in doc/studies/comparator.md ran that plan and twelve other attempts in its
first round, and five more in its second round after the third review (Z1 to Z6). The
circuit below is its attempt 18, and its figures are the second round's.

## Circuit

Each comparator has an nfet_01v8_lvt pair (2/0.5 um) with pfet_01v8_lvt diode loads
(0.42/0.5). The load on the input side is mirrored onto the output node o1 by two units.
The load on the other side is mirrored twice, through an nfet_01v8_lvt diode, and sinks
current from o1 through two units. o1 therefore carries twice the difference of the two
halves. It trips where the halves carry equal current, and no inverter threshold enters
the trip. A NOR with the zeroing phase, then two inverters, make the output rise when
the register falls through the trip. The tail is 8 units of nfet_01v8 1/2 um, mirrored
from the bias port (0.5 uA into a 1/2 um diode, 4 uA in the tail).

The offset is zeroed in two phases while the register is precharged.

| phase | input gate g1 | stored gate g2 |
|---|---|---|
| compare | on the register through the split input switch | holds its charge on a 14 by 14 um MIM (about 410 fF) |
| coarse (zc), 20 ns | on the shared coarse level | o1 drives it through the feedback switch |
| fine (zf), 40 ns | on the comparator's own zeroing level | o1 drives it through the feedback switch |

During both zeroing phases the comparator is a unity-gain follower from g1 to o1, and g2
settles where the two halves balance. The whole chain's offset is stored, and the mirrors'
systematic offset with it. The coarse level takes the charge of g1 swinging down from
VDD, so the zeroing level only sees the small step between the two levels.

The input switch is two pfet_01v8_lvt (0.84/0.35) in series. While zeroing, their middle
is held at VSS by an nfet_01v8 (0.42/0.5), so the leakage of the outer half at 125 C goes
to VSS and the inner half, with -VDD/2 on its gate, does not leak into g1. The coarse
switch is an nfet_01v8_lvt 1.0/0.15 and the fine switch 2.0/0.15, wide enough to settle at
ss, -40 C, 1.62 V, where 0.42 um switches left g1 tens of mV off. The feedback switch is
an nfet_01v8_lvt 0.42/0.15.

Each comparator has its own zeroing level, a divider of two
sky130_fd_pr__res_xhigh_po_1p41 of 720.2 and 879.8 um, which puts it 9.97 % above VDD/2.
That offset centres the drawn comparator's delay over the locked corners with the tile's
bias cell, so that the trip lies on VDD/2 ("The drawn cell" below; the study's schematic
needed 2.80 %). The resistors are large because the level sets the trip of its comparator
after zeroing. The shared coarse level is two res_xhigh_po_0p35 of 180.1 and 219.9 um, at
the same offset, so that the fine phase moves the input gate by little more than the coarse
level's mismatch. Each level has 200 fF of MIM to VSS.

The tails are mirrored from NB, which the VGS/R bias cell of `size_bias` feeds (tr_bias,
doc/sizing.md section "Bias"). In ngspice the cell gives 0.32 to 0.69 uA over the points
instead of 0.5 uA, because the simulator holds the res_xhigh_po at its 25 C value, and the
comparator's delay follows it.

## Ports

| port | dir | function |
|---|---|---|
| VDD, VSS | supply | |
| VCAP_M, VCAP_S | in | master and slave register nodes |
| ZC_M, ZF_M | in | master coarse and fine zeroing, 20 and 40 ns from 15 ns after REF falls |
| ZC_S, ZF_S | in | slave zeroing, the same phases from 2 ns after SET_S rises, and from 15 ns after REF falls while CAL_S is high |
| NB | in | bias current from tr_bias into the cell's diode, 0.5 uA at tt |
| OUT_M, OUT_S | out | rise when the register falls through the trip |

| timing | value |
|---|---|
| zeroing start after REF falls | 15 ns (`zero_after_ns`) |
| coarse, fine phase | 20, 40 ns |
| zeroing end to REF rising | 25 ns |
| slave zeroing start after SET_S rises | 2 ns |
| SET_S least width | 85 ns (`set_min_ns`, from `set_width`); the study ran 80 ns |

The phases start from leading edges, so the timing does not depend on the length of REF
low or SET_S. When the zeroing ends, the input gate joins the register and pulls it down
by charge sharing, so the precharge must outlast the zeroing. It does by 23 ns in REF
cycles and by at least 23 ns with SET_S at its least width. The output is held low while
zeroing, after the master flip-flop has taken its decision at the falling edge of REF.

## What the study shows

All figures below are from `tclsh doc/studies/comparator_round2.tcl` (attempt 18, the run
of doc/studies/comparator.md "Second round"), with the bias cell in the netlist, at the
eight study points and the two crossings, on the trip that has converged over consecutive
REF cycles. The trip is the register at the output's mid-rail crossing less VDD/2. Its
slope equivalent, -trip/(VDD/2), is what the slope row sees.

| share or item | limit | attempt 18 | status |
|---|---|---|---|
| slave effective trip at a point | 0.50 % | -0.77 % (ff_cold_high) to +0.71 % (ss_hot_low) | unmet at 3 of 10 points |
| slave trip over mismatch, 3 sigma | 0.70 % | 0.74 % at tt, 1.72 % at ss_cold_low, 0.57 % at ff_cold_high | unmet at tt and ss_cold_low |
| isolated zeroing against the converged trip | 0.10 % | at most 0.063 % | met |
| convergence from g2 at 0 V, -50 mV, +50 mV | counted | 1 to 3 REF cycles to within 0.05 % | tr_pd's arming count must cover 3 |
| comparators, levels and coarse level at ff_hot_high | 19.0 uA | 21.6 uA | unmet |
| estimated area | 4,500 um2 | 10,048 um2 | unmet |
| input capacitance over the slope window | 0.10 % | 0.05 to 0.20 % | unmet at 6 of 10 points |
| zeroing loop phase margin | 60 degrees | 71.5 to 84.3 degrees | met |

The trip is inside the 45 mV trip row once converged (at most 27.1 mV over the samples),
but one sample's first ramp at ss_cold_low reaches -60.8 mV. The spread over the points
follows the bias cell's current, which ngspice holds low at the hot points because it keeps
the res_xhigh_po at its 25 C value. The slope row stays open on signoff/pending with these
figures.

## The drawn cell

`layout/tr_comp.tcl` draws the cell (doc/layout.md, "Layout of tr_comp"). It is 129.2 by 102.3 um, 13,245 um2,
and signoff's drc, lvs and pex pass. The fine dividers and their MIMs take 57 % of it. The delays and the level
offset below are from `make comparator-table` on commit a608649. The rows are from `signoff sim` of the trip,
settle, zeroing and loop benches on the extracted cell with the comparator benches in the tile's REF timing
(README, "Benches"): each register falls until 8 ns after REF falls and is back at VDD before the zeroing starts.

Extraction slows the comparator about threefold. Each mirror node carries 10 to 13 fF of wiring beside its 3 to
4 fF of devices (`design/tr_comp_extracted.tcl`), and the delay from the input's crossing of its fine level to
the output's mid-rail crossing grows as follows (`make comparator-table`, with the second round's 2.80 % levels
and a 10 um store):

| corner | schematic, ns | extracted, ns | extracted slave trip, % of slope |
|---|---|---|---|
| tt | 2.77 | 9.43 | 6.73 |
| ss_cold_low | 3.24 | 10.68 | 7.90 |
| ss_hot_low | 3.65 | 12.35 | 9.58 |
| ff_hot_low | 2.72 | 9.74 | 7.11 |
| ff_cold_high | 2.06 | 7.35 | 4.76 |
| sf_cold_high | 2.99 | 10.12 | 7.39 |
| fs_hot_low | 2.26 | 8.49 | 5.84 |

`make design` therefore moves both levels to 9.97 % above VDD/2, the second round's 2.80 % plus the middle of
the extracted slave trips (4.76 to 9.58 %). With the wiring on the mirror nodes, `size_stabiliser` predicts a
margin of 38.7 degrees at ss_cold_low for the 10 um store and chooses 14 um, for which it predicts 61.6 degrees.

| row | limit | drawn cell | status |
|---|---|---|---|
| trip (worse comparator) | 45 mV | -12.6 mV (ss_hot_low) to +36.4 mV (ff_cold_high); no figure at ss_cold_low, where the trip does not settle | unmet at ss_cold_low |
| trip_mc, 40 samples at tt | 45 mV | -3.0 to +32.0 mV at 3 sigma | met at tt |
| the same at ff_cold_high (own_trip_mc_ff_cold_high) | 45 mV | +21.4 to +49.9 mV at 3 sigma | unmet |
| trip after 60 REF cycles at ss_cold_low (own_settle_trip) | 45 mV | +66.5 mV | unmet |
| its change over the last 10 of them (own_settle_drift) | 0.10 % | -0.67 % of slope | unmet |
| slave trip as slope error | 0.50 % | -3.68 % (ff_cold_high) to +0.82 % (ss_hot_low); no figure at ss_cold_low | unmet |
| the same at 3 sigma, tt | 0.70 % | -3.53 to +0.50 % | unmet |
| isolated zeroing after a 30 mV pull on g2 | 0.10 % | +0.30 to +0.58 % at six corners; no figure at ss_cold_low | unmet |
| zeroing loop phase margin | 60 degrees | 60.6 (fs_hot_low) to 77.8 degrees | met |
| zeroing loop gain | 30 dB | 31.1 to 34.1 dB | met |
| area | 4,500 um2 | 13,245 um2 | unmet |

Away from ss_cold_low the trips converge in 5 or 6 REF cycles from g2 at 0 V, and the cell draws 13.5 to 24.4 uA
at those corners without the bias cell. The master trips 3.9 to 5.9 mV below the slave.

At ss_cold_low the zeroing does not finish. The levels sit near 0.89 V there, and the nlvt coarse, fine and
feedback switches, gates at VDD, pass that voltage only in weak inversion (a 0.42/0.15 device measures 7.2 MOhm
at 0.92 V and 200 kOhm at 0.81 V in a one-device ngspice deck at ss, -40 C, 1.62 V). The input gate does not
reach its level within the phases and the stored gate creeps from cycle to cycle, so the trip keeps rising and
the levels do not move it one for one there. By the other corners' spread, no common level brings every corner
and ff_cold_high's mismatch inside the trip row: the switches' gate drive, the mirror nodes' wiring and the
delay's spread are the third round's work.

## Fault amp_output_open

The patch in tests/faults/amp_output_open.patch leaves the feedback switch's drain pad unjoined in both
comparators, so g2 keeps whatever charge it starts with. On the extracted, faulted cell at the seven locked
corners, with the comparator benches as they were on commit b0024f0, before they took the tile's REF timing:

| start of g2 | bench | faulted figures | row that fails |
|---|---|---|---|
| 0 V | trip | neither output rises on any ramp, so no trip is measured | trip, at every corner |
| the fine level | zeroing | trips of +4.1 to -24.0 mV, inside the trip row, but the isolated zeroing leaves the 30 mV pull in place: -2.7 to -4.1 % | own_isolated_zeroing, at every corner |
| the operating point | loop | loop gain of -43.7 to -49.1 dB | own_loop_gain, at every corner |

signoff counts a catch only where a row passes at every corner without the fault. The trip row fails at
ss_cold_low without it, so the entry amp_output_open (fails = "spec:trip") stays open on signoff/pending until
the third round meets that row. The isolated zeroing fails at every corner without the fault in the tile's REF
timing, so it cannot count a catch either, and that start has no entry of its own. The loop gain row passes at every corner without the fault
and fails at every corner with it, and the entry amp_output_open_loop holds that catch.

## Changes to the rest of the plan

- tr_comp has no replica, no stabiliser amplifier and no compensation capacitor. The
  zeroing loop takes the stabiliser's place, and its loop gain and phase margin are the
  ones that `size_stabiliser` predicts.
- tr_pd makes ZC_M and ZF_M from the falling edge of REF, and tr_trim makes ZC_S and ZF_S
  from the rising edge of SET_S or, with CAL_S high, from REF. The trip settles within
  0.05 % in at most 3 REF cycles from power-up, and the reversal detector's arming count
  must cover them.
- SET_S has a least width of 85 ns, so that the precharge outlasts the slave's zeroing.
- The fault amp_output_open cuts the feedback wire from o1 to the feedback switch of both
  comparators in the layout generator (see "Fault amp_output_open" above).
- The comparators need no preamplifier boost, because the tail is constant.
