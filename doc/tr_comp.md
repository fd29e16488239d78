# tr_comp: comparators and their zeroing

The master and slave comparators decide where every discharge ends. Each one is a
current-mirror comparator whose offset is zeroed on a divider level before every
discharge. This note replaces the comparator part of the plan (a preamplifier with
diode loads, a starved inverter and a trip stabiliser with a replica and an amplifier).
The sizing study in doc/studies/comparator.md ran that plan and twelve other attempts in its
first round, and five more in its second round after the third review (Z1 to Z6). The
circuit below is its attempt 18 with other zeroing switches (section "Circuit"), and the
study's figures are the second round's.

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
VDD, so the zeroing level only sees the step between the two levels. That charge, from
both comparators every REF cycle, also raises the coarse level through its divider: on the
drawn cell at tt it averages 0.17 V above its divider value and ends the coarse phase
0.27 V above, and the fine level ends the fine phase 21 mV above its own (a trip bench
run with the levels saved). The isolated zeroing below pays for that.

The input switch is two pfet_01v8_lvt (0.84/0.35) in series. While zeroing, their middle
is held at VSS by an nfet_01v8 (0.42/0.5), so the leakage of the outer half at 125 C goes
to VSS and the inner half, with -VDD/2 on its gate, does not leak into g1.

The coarse and fine switches are the kit's native 3.3 V nfet, nfet_03v3_nvt 0.42/0.5, gated
by ZC and ZF. The levels sit near 0.86 V at ss, -40 C, 1.62 V, where an nfet_01v8_lvt with
its gate at VDD is in weak inversion (7.2 MOhm for 0.42/0.15 at 0.92 V in a one-device
ngspice deck); the native passes them with a few kOhm at every corner. With its gate at 0
the native is off only while both of its ends stay above about 0.4 VDD, so no register may
fall below that while its comparator's input switch is on (see "Changes to the rest of the
plan"). A pfet_01v8_lvt beside the g1 switches would also conduct there, but with its gate
at VDD and the register near VDD on its other side it leaks up to 1 uA at 125 C and
discharges the register.

The feedback switch from o1 to g2 is an nfet_01v8_lvt 0.42/0.15 on zany beside two
pfet_01v8_lvt 0.84/0.35 in series on zn, the zeroing NOR's output. Their middle is held at
VSS by an nfet_01v8 0.42/0.5 on zn while the switch is open, as in the input switch, so the
pfet next to g2 has -VDD/2 on its gate. The pfets carry the loop where the nfet cannot, near
VDD/2 at ss, -40 C.

Each comparator has its own zeroing level, a divider of two
sky130_fd_pr__res_xhigh_po_1p41 of 751.0 and 849.0 um, which puts it 6.12 % above VDD/2.
That offset centres the drawn comparator's delay over the locked corners with the tile's
bias cell, so that the trip lies on VDD/2 ("The drawn cell" below; the study's schematic
needed 2.80 %). The resistors are large because the level sets the trip of its comparator
after zeroing. The shared coarse level is two res_xhigh_po_0p35 of 187.8 and 212.2 um, at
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
| ZC_S, ZF_S | in | slave zeroing, the same phases from 10 ns after SET_S rises, and from 15 ns after REF falls while CAL_S is high |
| NB | in | bias current from tr_bias into the cell's diode, 0.5 uA at tt |
| OUT_M, OUT_S | out | rise when the register falls through the trip |

| timing | value |
|---|---|
| zeroing start after REF falls | 15 ns (`zero_after_ns`) |
| coarse, fine phase | 20, 40 ns |
| zeroing end to REF rising | 25 ns |
| slave zeroing start after SET_S rises | 10 ns |
| SET_S least width | 90 ns (`set_min_ns`, from `set_width`); the study ran 80 ns |

The phases start from leading edges, so the timing does not depend on the length of REF
low or SET_S. When the zeroing ends, the input gate joins the register and pulls it down
by charge sharing, so the precharge must outlast the zeroing. It does by 23 ns in REF
cycles and by at least 20 ns with SET_S at its least width. The output is held low while
zeroing, after the master flip-flop has taken its decision at the falling edge of REF.

The zeroing must also find each register back at VDD. When the input switch opens, the
charge that the register and g1 dump on the coarse level follows the register's voltage,
and through the fine phase it reaches the stored threshold. In a trip deck of the signoff run
at ss_hot_low, the master back at VDD instead of 0.74 VDD when the zeroing starts raises both
trips by 5.7 mV, and the slave back at VDD instead of 0.91 VDD raises the slave's by another
2.4 mV. The master's precharge pfet is therefore sized to be back within 10 mV of VDD from
0.4 VDD before the zeroing (doc/sizing.md). The slave keeps its 0.6/0.25 device. A 1.5/0.25
device would gain it 2.4 mV of trip at ss_hot_low, but its turn-off kick would move the locked
slope about as much (design review, precharge before the zeroing P2). The slave's zeroing starts
as far into its precharge in user mode as in calibration, 10 ns, so that the stored threshold
is the same in both.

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

`layout/tr_comp.tcl` draws the cell (doc/layout.md, "Layout of tr_comp"). It is 131.8 by 108.7 um, 14,319 um2 in
signoff's figure, and signoff's drc, lvs and pex pass. The schematic delays below are from `make comparator-table`
with the levels at 5.88 %. Every other figure is from `signoff run signoff/kuslope.toml` on commit f0a0280, with
the levels at 6.12 % and the master's precharge pfet at 5.0/0.18. The benches precharge each register through that
pfet from 5 ns after REF falls (README, "Benches").

Extraction slows the comparator about two and a half times. o1 carries 12 fF of wiring, of which about 6 fF
couple to nets that move while the comparator decides; each mirror node carries 7 to 11 fF beside its 3 to 4 fF
of devices, and g2 51 fF (`design/tr_comp_extracted.tcl`). The delay runs from the input's crossing of its fine
level to the output's mid-rail crossing. The trip bench's trips are those of the last of 12 REF cycles from g2 at
0 V at the slope (VDD/2)/Tref; the lock bench's are those of the last of 12 REF cycles with each register's slope
set so that its comparator's edge meets REF's fall, and its slope is the slave register's against (VDD/2)/Tref:

| corner | schematic delay, ns | extracted delay, master / slave, ns | trip, master / slave, mV | in lock, master / slave, mV | slave's slope in lock |
|---|---|---|---|---|---|
| tt | 2.72 | 6.56 / 6.45 | +1.7 / +2.7 | +1.9 / +2.9 | -0.30 % |
| ss_cold_low | 3.24 | 8.93 / 8.92 | -16.0 / -15.9 | -17.6 / -17.5 | +2.17 % |
| ss_hot_low | 3.51 | 8.63 / 8.39 | -12.5 / -10.6 | -13.9 / -11.8 | +1.47 % |
| ff_hot_low | 2.39 | 6.09 / 5.82 | +3.1 / +5.3 | +3.5 / +5.8 | -0.72 % |
| ff_cold_high | 1.90 | 4.53 / 4.48 | +19.4 / +19.8 | +20.5 / +20.9 | -2.10 % |
| sf_cold_high | 3.17 | 7.90 / 7.85 | -9.9 / -9.3 | -11.4 / -10.1 | +1.04 % |
| fs_hot_low | 1.97 | 5.00 / 4.71 | +12.9 / +15.3 | +13.9 / +16.4 | -2.03 % |

`make design` puts both levels at 6.12 % above VDD/2: the 5.88 % of the table's run plus the middle of its
extracted slave trips, -1.75 % (ff_cold_high) to +2.23 % (ss_cold_low) of slope. The slave trips above lie from
-15.9 to +19.8 mV. With the wiring on the mirror nodes, `size_stabiliser` keeps the 14 um store.

| row | limit | drawn cell | status |
|---|---|---|---|
| trip (worse comparator) | 45 mV | -16.0 mV (ss_cold_low) to +19.8 mV (ff_cold_high) | met |
| trip_mc, 40 samples at tt | 45 mV | -14.5 to +18.9 mV at 3 sigma | met at tt |
| the same in lock at ff_cold_high (own_trip_mc_ff_cold_high) | 45 mV | +11.3 to +32.6 mV at 3 sigma | met at ff_cold_high |
| the same in lock at ss_hot_low (own_trip_mc_ss_hot_low) | 45 mV | -27.0 to -2.5 mV at 3 sigma | met at ss_hot_low |
| slave's slope in lock (own_lock_slope) | 2 % | -2.10 % (ff_cold_high) to +2.17 % (ss_cold_low) | unmet at 3 of 7 corners |
| trip after 60 REF cycles at ss_cold_low (own_settle_trip) | 45 mV | -16.0 mV | met |
| its change over the last 10 of them (own_settle_drift) | 0.10 % | below 0.001 % of slope | met |
| slave trip as slope error | 0.50 % | -2.00 % (ff_cold_high) to +1.96 % (ss_cold_low) | unmet at 6 of 7 corners |
| the same at 3 sigma, tt | 0.70 % | -1.83 to +1.40 % | unmet |
| isolated zeroing after a 30 mV pull on g2 | 0.10 % | +0.29 % (ff_cold_high) to +0.57 % (sf_cold_high) | unmet at every corner |
| zeroing loop phase margin | 60 degrees | 68.9 (ss_cold_low) to 78.6 degrees | met |
| zeroing loop gain | 30 dB | 31.2 to 34.2 dB | met |
| area | 4,500 um2 | 14,319 um2 | unmet |

The trip row over mismatch is met at tt, where signoff samples it on the trip bench, and in lock at ff_cold_high
and ss_hot_low, where the own rows sample it, the corners whose trips lie furthest above and below VDD/2 in lock.
The other corners are not sampled. In lock at ss_hot_low the worse comparator's mean is -14.7 mV and its sigma
4.1 mV, and at ff_cold_high +21.9 mV and 3.5 mV. The trips converge within 0.1 % of slope in 4 to 5 REF cycles
from g2 at 0 V; consecutive trips of a converged comparator still differ by up to 0.07 % from the transient's time
steps alone, so the benches count convergence at 0.1 %. The cell draws 14.6 to 24.6 uA at the locked corners
without the bias cell, and the master trips 0.1 to 2.3 mV below the slave on the trip bench and 0.1 to 2.4 mV
below it in lock. The zeroing loop's unity-gain frequency is 13.1 to 39.3 MHz, 20.5 MHz at ss_cold_low.

In lock the slope is steeper where the comparator is slow, and there the trip lies lower than on the trip bench:
by 1.4 mV for the master at ss_hot_low and 1.6 mV at ss_cold_low, while at ff_cold_high it lies 1.1 mV higher.
Off the locked corners, at ff, 125 C, 1.98 V and at ss, -40 C, 1.98 V, the slave's slope in lock is -0.63 % and
+0.06 % (`signoff sim signoff/kuslope.toml lock` at ff_hot_low and ss_cold_low with `--at vdd=1.98`, on the same
design). The lock bench's slope is the comparator's part of the slope row. It runs an ideal ramp, so it leaves out the
register's own departure from a straight line and the slope measured between 0.95 and 0.55 VDD on tr_regs; those
come with the tile bench.

The corner spread is the comparator's delay, 4.5 to 8.9 ns on the slave: the level is a fixed share of VDD/2,
while slope times delay is not. Over the corners the slave trip moves about 0.9 % of slope per ns of delay, so
the slope budget's 0.50 % share would need the delays within about 1.1 ns, which is the third round's work, as
is the mismatch share. The delay follows the nfet's speed: the slow-nfet corners (ss, sf) lie highest in slope and
the fast-nfet corners (ff, fs) lowest, so the slave's locked slope spans 4.27 % over the corners, more than the
slope row's 4 %.

The isolated zeroing misses at every corner: one zeroing after 2 us without zeroing leaves the slave tripping
3 to 6 mV lower than in calibration. In calibration both comparators dump their input gates' charge on the
levels every REF cycle, which holds the levels above their divider values (section "Circuit"); that history is
the likely cause, and it was not traced further.

## Fault amp_output_open

The patch in tests/faults/amp_output_open.patch leaves the drain pads of the feedback switch's nfet and of its
outer pfet unjoined in both comparators, so g2 keeps whatever charge it starts with. In the signoff run above:

| start of g2 | bench | faulted figures | row that fails |
|---|---|---|---|
| 0 V | trip | neither output rises on any ramp at any corner, so the bench gives no trip | trip, as no value |
| the operating point | loop | loop gain of -53.9 to -47.5 dB | own_loop_gain, at every corner |

signoff counts a catch only where a row goes from pass to fail, and it takes a run that gives no value for an
error, so the entry amp_output_open (fails = "spec:trip") is not counted although the trip row holds at every
corner without the fault. It stays on signoff/pending with a reason that starts with 'tool:'. The entry
amp_output_open_loop applies the same patch and is caught on the loop gain, and it stands in.

## Changes to the rest of the plan

- tr_comp has no replica, no stabiliser amplifier and no compensation capacitor. The
  zeroing loop takes the stabiliser's place, and its loop gain and phase margin are the
  ones that `size_stabiliser` predicts.
- tr_pd makes ZC_M and ZF_M from the falling edge of REF, and tr_trim makes ZC_S and ZF_S
  from the rising edge of SET_S or, with CAL_S high, from REF. The drawn cell's trips
  converge within 0.1 % in 4 to 5 REF cycles from g2 at 0 V with the supply up, and the
  reversal detector's arming count must cover them; a start from the supply ramp has not
  been run on this cell.
- SET_S has a least width of 90 ns, so that the precharge outlasts the slave's zeroing.
- tr_trim starts the slave's zeroing 10 ns after SET_S rises, as far into the slave's
  precharge as tr_pd's zeroing lies into the master's (15 ns after REF falls, less the
  precharge delay of 5 ns), and the two delays must track at every corner (design review,
  precharge before the zeroing P6).
- The master's precharge pfet is 5.0/0.18 and draws about 0.9 mA at its peak from 5 ns after
  REF falls, so the tile gives it a VDD strap apart from the slave and the comparators (P4).
- The fault amp_output_open cuts the feedback wire from o1 to the feedback switch of both
  comparators in the layout generator, at its nfet and its outer pfet (see "Fault
  amp_output_open" above).
- The native coarse and fine switches leak from the levels once an end falls below about
  0.4 VDD. tr_trim must stop the slave's discharge when OUT_S rises and keep the idle slave
  precharged, from power-up on, and no register may stay below 0.4 VDD while its input switch
  is on (design review, zeroing switches N1).
- ZF must rise as ZC falls, within about 0.3 ns. A gap drops zany, closes the input switch
  and dumps the register's charge on the fine level; it moves the stored trip by 16 to
  28 mV for 0.3 ns (design review, zeroing switches N3).
- The comparators need no preamplifier boost, because the tail is constant.
