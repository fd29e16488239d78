# Layout of tr_regs

The cell holds both registers, and it is drawn so that the slave's register and sink see nothing of the
master. The master's sink and register swing by up to 0.9 V every REF cycle, while 1 mV on VCAP_S is
about 0.11 ns of stored time. Magic's extraction couples two shapes only within its side halo of 8 um
unless a shape on the same layer lies between them. We therefore keep every slave wire at least 8 um
from master metal, or behind a VSS shield on the same layer, and we let no slave wire cross a master
wire. Inside row 1 the slave unit keeps its common-centroid neighbours, whose coupling is negligible.

`make layouts` runs `layout/tr_regs.tcl` in Magic. It writes `build/gds/tr_regs.gds` and Magic's cells in
`build/mag/`. `KUSLOPE_DESIGN` and `KUSLOPE_BUILD` name another design file and output folder. A design
that does not load stops the run before anything is written, and any failure removes that folder's old
`tr_regs.gds`, so no stale layout is signed off.

The sizing tool's result, with the master's precharge pfet at 5.0/0.18 um, is 76.3 x 31.2 um (2,383.1 um2
in signoff's figure). signoff's drc (Magic full rules and the KLayout deck), lvs and pex pass on it (signoff
run on commit 7cb398e). The hand sizes gave 76.3 x 30.8 um.

## Floorplan

| band, bottom to top | contents |
|---|---|
| low channel | met3 tracks DIS_MB, DIS_M, PRE_MB, VSS shield, SINK_M, VSS shield, CTRL |
| row 1 | M3 row D M M S M M D on a met1 VSS rail. The right half and the slave unit are mirrored, so every master drain faces away from the slave's |
| slave channel | met3 tracks: VSS shield, CTRL_S, VDD, VCAP_S with 2.4 um free on both sides, and on top the short local SINK_S, SINK_M and VCAP_M tracks |
| steering row | XPS, M2S, M2BS over the slave unit, and 8 um to their right XM2BM, XM2M, XPM. Each pair of nfets shares a short VSS rail |
| trim row | M3T over the slave's group, its drain directly above the slave unit's drain |
| gate channel | met2 tracks: TRIM_S, a VSS shield, PRE_SB, DIS_S, DIS_SB, DUMP_S running left; the master's three gates running right |
| MIM row | M M S M M with the slave's cap centred over the slave unit, on one met3 VSS sheet that also covers both groups and the gate channel |
| strap | VCAP_M on met4 above the row. A met4 VSS bar, joined to the contact strips on both sides of XC3, lies between it and the slave's top plate |

- The slave's sink joins only the slave unit, M3T, M2S and M2BS. The slave unit's drain and the trim drain
  meet on one met2 line, and the sink track is 3.4 um long.
- VCAP_S runs on a 0.3 um met3 track from its stub on XC3 to its port, with VDD 2.4 um below and the MIM
  sheet's edge above. No switching gate runs in that channel.
- Only the two master drains left of the slave cross CTRL. XM3C joins SINK_M above row 1, and XM3D joins
  the two SINK_M tracks beyond the end of CTRL.
- The master's gates leave their group to the right, drop over the dummy XMD2 and run back to the ports in
  the low channel. The slave's gates and DUMP_S run left in order of x, so no riser crosses a track.
- One master cap (the one nearest the master's group) drops a met4 stub to the master's pads. Every master
  cap rises to the strap.
- Devices are the kit's generators (nf 1, guard ring on, ring met1 on its bottom side). Each ring ties to
  VSS or VDD through that strip. The steering rails and the trim ring tie up to the sheet, and the sheet
  ties down to row 1's rail through the shield tracks.
- Every port track starts at the left edge, where its port is labelled (VSS on row 1's rail on met1,
  VCAP_M on the strap on met4, the slave's gates and DUMP_S on met2, the rest on met3). The ports are
  Magic ports 1 to 14 in the port list's order. SINK_M and SINK_S are labelled too.
- No met3 other than the sheet comes within about 1.5 um of a cap (capm.11), and no via2 lies under a cap. Before
  writing, the script checks its own met1 to met4 for shorts and spacing between nets.

Small M3 units leave the slave's groups no room left of the slave unit. Row 1 then moves right by what
was missing, and the cell is drawn again. A trim device too short to span the slave's gate risers sits
left of the slave's group instead of above it.

## Extracted coupling

These figures come from `signoff extract signoff/kuslope.toml tr_regs` with the hand sizes.

| from | to | fF |
|---|---|---|
| VCAP_S | VCAP_M | 0.009 |
| VCAP_S | SINK_M, DIS_M, DIS_MB, PRE_MB | below 0.001 |
| VCAP_S | CTRL | 0.005 |
| SINK_S | SINK_M, VCAP_M, DIS_M, DIS_MB, PRE_MB | below 0.001 |
| SINK_S | CTRL | 0.004 |
| VCAP_S | DIS_S | 0.068 |
| VCAP_S | PRE_SB | 0.045 |
| VCAP_S | DIS_SB | below 0.001 |
| CTRL | SINK_M | 0.81 |

| net | wiring to VSS, fF | to all nets, fF |
|---|---|---|
| VCAP_M | 58.3 | 59.8 |
| VCAP_S | 17.3 | 20.0 |

A lone MIM unit on its sheet extracts 13 fF to VSS, 11.9 fF of it between its plates. The slave's
figures are 0.30 of the master's to VSS and 0.33 to all nets, against 0.25 for N = 4.

## Limits and open points

- The slave's excess is its port track. VCAP_S must run about 42 um from XC3 to the left edge, and we
  estimate that the track alone carries about 4 fF. With a VCAP_S port near XC3 the ratio would come to
  about 0.25, but the VCAP_M strap blocks the top edge and the low channel blocks the bottom edge.
- The slave's switch gates rise past M3T's gate contacts, so TRIM_S sees 0.22 fF from PRE_SB and 0.16 fF
  from DIS_S. The same risers give SINK_S 0.26 fF to each of DIS_S and DIS_SB.
- VCAP_S couples 2.0 fF to VDD, mostly along the VDD track. A wider gap only trades this for capacitance to
  VSS. At 4.0 um the total is the same.
- With every L and W doubled and caps of 25 x 14 um, and with every device at least size, signoff's drc and
  lvs also pass.

# Layout of tr_comp

`layout/tr_comp.tcl` draws the comparators, their levels and the coarse level from the devices of
`kuslope::comparator::cell_devices`, the same list that the schematic emitter uses. It shares the rules,
vias, device placement, tracks and the shape check of `layout/common.tcl` with `layout/tr_regs.tcl`. Each
generator sources that file inside its own namespace, so every cell keeps its own shapes and tracks.

| band, bottom to top | contents |
|---|---|
| comparators | the master's block on the left, the coarse divider, the slave's block on the right |
| bus | met3 tracks VSS (joined to the MIM sheet), VDD, NB, COARSE, level_m, g2_m, level_s, g2_s |
| fine dividers | XR1_M, XR2_M, XR2_S, XR1_S, each 16 kit segments joined in series on met1, both ends at the bottom |
| MIMs | XCZ_M, XCL_M, XCC, XCL_S, XCZ_S in a row over the dividers, on one met3 VSS sheet |

- Each comparator block has four rows of devices, each with its channel of met3 tracks above it. Row 1 holds
  the native fine and coarse switches and the hold switch with the tails (and the bias diode XB in the
  master's), row 2 the pair, the output mirror, the feedback switch's nfet and hold and the nfets of the logic,
  row 3 the other pfets on one n-well, and row 4 the feedback switch's two pfets on their own n-well. The VDD
  riser starts at row 3's rail and passes row 4's. Row 3 holds the mirror's pfets in the order XM3, XM4, XM5,
  XM6, so that XM6 stands beside XP1B and o1's devices lie together in rows 2 and 3.
- Every terminal rises on met2 to its net's track in the channel above its row. A gate rises beside its
  source pad where the pads leave no room over the gate. Pads on the body net drop to the device's own ring,
  whose bottom met1 strip lies on the row's rail.
- Tracks are packed by the left-edge rule. A net in more than one channel joins on a met4 link near the
  middle of its terminals. The nets that leave the block (NB, COARSE, level, g2, VDD) rise on met2 spines
  beyond the rows' right end to the bus.
- o1, the mirror's high-impedance output, is a quiet net: in each channel its track takes its level before the
  others, and over its span the levels just below and above it hold only static nets (VSS, VDD, NB, COARSE,
  level) or nothing, so no moving net's track runs beside it at the 0.3 um gap. It lands on the lowest level,
  where its risers are short. The lists `quiet` and `static` at the top of the generator name these nets.
- A closed ring of p-tap, 0.8 um wide, with licon and mcon along every side and met1 over it, surrounds each
  block and ties to the bus's VSS track. A marker cell, `tr_comp_mark_m` or `tr_comp_mark_s`, lies over each
  ring. It holds only its abutment box, which Magic writes on the boundary layer (235/4), so that a layout
  rule finds each comparator by cell name.
- The master's ports are labelled at the left edge, the slave's at the right edge, VDD and VSS on the bus at
  the left edge. The inner nets g1, g2, o1, d2 and level of each comparator, and COARSE, are labelled so that
  the benches can probe them under a layout fault.
- The fine dividers move right in steps of 50 nm until none of their risers meets one from below.

- The coarse divider stands upright, like the fine ones, with both ends at the bottom. Drawn upside down, its
  ends missed their pads at some lengths (offsets of 14 % and below 0 %), and LVS found them open.
- The kit's 3.3 V devices have their own contact layers (mvndc, mvpsc), which `contact_layers` in
  `layout/common.tcl` picks by the device's name.

With the levels at 6.12 % the cell is 131.8 x 108.7 um, 14,319 um2 in signoff's figure (signoff run on commit
f0a0280), against the plan's 4,500 um2 item. The fine dividers take about 128.7 x 59 um of it, the master's block
57.7 x 41.5 um and the slave's 53.1 x 40.8 um. signoff's drc, lvs and pex pass.

## Extracted wiring

These are the larger of the master's and the slave's wiring capacitance per node, from
`design/tr_comp_extracted.tcl` (taken with the levels at 5.88 %, on the layout with o1's quiet levels and row 3's
order).

| node | fF |
|---|---|
| d1, d2, d5 (mirror nodes) | 11.3, 7.2, 8.4 |
| o1 (mirror output) | 12.0 |
| g1 (input gate) | 9.2 |
| g2 (stored gate, beside its MIM and the feedback pfets) | 51.5 |
| t (tail) | 22.4 |

The schematic's own capacitance on d1, d2 and d5 is about 3 to 4 fF and on o1 about 3 fF, so the drawn
cell's mirror poles and its output node are still two to four times slower than the schematic's. Of o1's
12.0 fF on the master (11.8 fF on the slave), 5.8 fF couple to the nets that move while the comparator
decides (d1, d2, d5, t, zn, zany, g1, g2, o2, o3, bmid, mid) (`signoff extract` of the cell).
