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
| compare | on the register through the split input switch | holds its charge on a 200 fF MIM |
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
sky130_fd_pr__res_xhigh_po_1p41 of 777.6 and 822.4 um, which puts it 2.8 % above VDD/2.
That offset centres the comparator's delay over the points with the tile's bias cell, so
that the trip lies on VDD/2. The resistors are large because the level sets the trip of
its comparator after zeroing. The shared coarse level is two res_xhigh_po_0p35 of 194.4
and 205.6 um, at the same offset, so that the fine phase moves the input gate by little
more than the coarse level's mismatch. Each level has 200 fF of MIM to VSS.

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

All figures below are from `tclsh doc/studies/comparator.tcl` (attempt 13). The trip is
the register at the output's mid-rail crossing less VDD/2. Its slope equivalent,
-trip/(VDD/2), is what the slope row sees.

| share | limit | attempt 13 | status |
|---|---|---|---|
| slave effective trip at a corner | 0.50 % | -0.48 % (ff_cold_high) to +0.38 % (ss_cold_low) | met |
| slave trip over mismatch, 3 sigma, tt | 0.70 % | 0.47 % | met |
| comparators, zeroing levels and coarse level | 13 uA | 12.6 (ss_cold_low) to 19.9 uA (ff_hot_high) | unmet at 7 of 8 points |
| input capacitance over the slope window | 0.10 % | 0.06 to 0.19 % | unmet at 4 of 8 points |
| zeroing loop phase margin | 60 degrees | 77 to 84 degrees | met |

The trip is far inside the 45 mV trip row (at most 4.7 mV). The corner margin is thin:
ff_cold_high and fs_hot_low lie within 0.04 % of the share. The slope row stays open on
signoff/pending until the tile measures it.

## Changes to the rest of the plan

- tr_comp has no replica, no stabiliser amplifier and no compensation capacitor. The
  zeroing loop takes the stabiliser's place, and its loop gain and phase margin are the
  ones that `size_stabiliser` predicts.
- tr_pd makes ZC_M and ZF_M from the falling edge of REF, and tr_trim makes ZC_S and ZF_S
  from the rising edge of SET_S or, with CAL_S high, from REF. The first two or three
  master decisions after EN come before g2 has settled, and the reversal detector's arming
  count must cover them.
- The fault amp_output_open cuts the feedback wire from o1 to the feedback switch of both
  comparators in the layout generator. g2 then keeps whatever charge it has. The trip
  measurement fails when the output never rises, and the fault's must-fail is set with the
  trip bench from both start states of g2 (C15).
- The comparators need no preamplifier boost, because the tail is constant.
