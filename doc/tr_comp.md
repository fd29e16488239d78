# tr_comp: comparators and their zeroing

The master and slave comparators decide where every discharge ends. Each one is a
current-mirror comparator whose offset is zeroed on a divider level before every
discharge. This note replaces the comparator part of the plan (a preamplifier with
diode loads, a starved inverter and a trip stabiliser with a replica and an amplifier).
The sizing study in doc/studies/comparator.md ran that plan and eight other attempts. The
circuit below is its attempt 8, and its figures are that study's.

## Circuit

Each comparator has an nfet_01v8_lvt pair (2/0.5 um) with pfet_01v8_lvt diode loads
(0.42/0.5). The load on the input side is mirrored onto the output node o1 by two units.
The load on the other side is mirrored twice, through an nfet_01v8_lvt diode, and sinks
current from o1 through two units. o1 therefore carries twice the difference of the two
halves. It trips where the halves carry equal current, and no inverter threshold enters
the trip. A NOR with the zeroing phase, then two inverters, make the output rise when
the register falls through the trip. The tail is 8 units of nfet_01v8 1/2 um, mirrored
from the bias port (0.5 uA into a 1/2 um diode, 4 uA in the tail).

The offset is zeroed in two phases at the end of each precharge, with the register at VDD.

| phase | input gate g1 | stored gate g2 |
|---|---|---|
| compare | on the register through the split input switch | holds its charge on a 200 fF MIM |
| coarse (zc) | on the coarse level | o1 drives it through the feedback switch |
| fine (zf) | on the zeroing level | o1 drives it through the feedback switch |

During both zeroing phases the comparator is a unity-gain follower from g1 to o1, and g2
settles where the two halves balance. The whole chain's offset is stored, and the mirrors'
systematic offset with it. The coarse level, a divider of its own, takes the charge of g1
swinging down from VDD, so the zeroing level only sees the small step between the two
levels. A single level on a 1.1 MOhm divider moved 20 to 40 mV with every zeroing in the
first runs of the study.

The input switch is two pfet_01v8_lvt (0.84/0.35) in series. While zeroing, their middle
is held at the coarse level. Without this, the leakage of an off lvt switch with VDD on
one side reaches g1 at 125 C. In attempts 4 to 6 this leakage opened the zeroing loop at
fs_hot_low and ff_hot_low. A long single switch (0.42/0.5, attempt 3) does not leak, but it
conducts so little at ss, -40 C, 1.62 V that the delay there is 4.7 ns. The zeroing and
feedback switches are nfet_01v8_lvt 0.42/0.15. Their terminals sit at or above VDD/2 while
they are off, so their gate-source voltage is about -VDD/2 and they do not leak.

The zeroing level is a divider of two sky130_fd_pr__res_xhigh_po_1p41 of 400 um, and the
coarse level one of two sky130_fd_pr__res_xhigh_po_0p35 of 100 um. Each level has 200 fF of
MIM to VSS. The zeroing level sets the trip of both comparators, so its resistors are large
for matching. With the narrow divider of attempt 7 the level alone had a sigma of 4.8 mV
over 40 samples, which was nearly all of the slave's trip sigma.

## Ports

| port | dir | function |
|---|---|---|
| VDD, VSS | supply | |
| VCAP_M, VCAP_S | in | master and slave register nodes |
| ZC_M, ZF_M | in | master coarse and fine zeroing, high for 13 and 7 ns at the end of REF low |
| ZC_S, ZF_S | in | slave zeroing, the same phases at the end of SET_S, and at the end of REF low while CAL_S is high |
| NB | in | 0.5 uA bias into the cell's diode |
| OUT_M, OUT_S | out | rise when the register falls through the trip |

The fine phase must end while the register is still precharged, so tr_pd ends it 5 ns
before REF rises and tr_trim ends it before SET_S falls. The output is held low while
zeroing, after the master flip-flop has taken its decision at the falling edge of REF.

## What the study shows

All figures below are from `tclsh doc/studies/comparator.tcl` (attempt 8). The trip is
the register at the output's mid-rail crossing less VDD/2. Its slope equivalent,
-trip/(VDD/2), is what the slope row sees.

| share | limit | attempt 8 | status |
|---|---|---|---|
| slave effective trip at a corner | 0.50 % | -0.32 % (fs_hot_low) to 2.44 % (sf_cold_high) | unmet at 7 of 8 points |
| slave trip over mismatch, 3 sigma, tt | 0.70 % | 0.66 % | met |
| comparators, zeroing loop and dividers | 13 uA | 12.2 (ss_cold_low) to 19.8 uA (ff_hot_high) | unmet at 7 of 8 points |
| input capacitance over the slope window | 0.10 % | 0.06 to 0.20 % | unmet at 4 of 8 points |
| zeroing loop phase margin | 60 degrees | 69 to 83 degrees | met |

The trip is far inside the 45 mV trip row (at most 24 mV). The delay from the zeroing
level to the output runs from 0.9 ns (fs_hot_low) to 3.9 ns (ss_cold_low), and this spread
is what misses the corner share. A fixed offset of about 1 % in the zeroing level would
centre it at about 1.4 % each side, so it was not built. At ss_cold_low the coarse switch
does not finish before the fine phase, and the step that is left raises the zeroing level by
13 mV, which hides 1.6 ns of the delay there. Attempt 9 widens that switch, and
ss_cold_low then reads 3.65 %. The slope row stays open with these figures on
signoff/pending.

## Changes to the rest of the plan

- tr_comp has no replica, no stabiliser amplifier and no compensation capacitor. The
  zeroing loop takes the stabiliser's place, and its loop gain and phase margin are the
  ones that `size_stabiliser` predicts.
- tr_pd makes ZC_M and ZF_M from REF, and tr_trim makes ZC_S and ZF_S from SET_S and
  CAL_S.
- The fault amp_output_open cuts the feedback wire from o1 to the feedback switch of both
  comparators in the layout generator. g2 then keeps whatever charge it has, so the trip
  row must fail.
- The comparators need no preamplifier boost, because the tail is constant.
