# Layout of tr_regs

`make layouts` runs `layout/tr_regs.tcl` in Magic; it writes `build/gds/tr_regs.gds` and Magic's
cells in `build/mag/`. `KUSLOPE_DESIGN` and `KUSLOPE_BUILD` name another design file and output
folder. A design that does not load stops the run before anything is written; any failure removes
that folder's old `tr_regs.gds`, so no stale layout is signed off.

With the hand sizes the cell is 95.3 x 25.9 um (2,470.6 um2). signoff's drc (Magic full rules and
the KLayout deck), lvs and pex pass.

## Floorplan (bottom to top)

| band | contents |
|---|---|
| row 1 | M3 row D M M S M M D (right half mirrored about S) on a met1 VSS rail; M3T beside it |
| channel 1 | met3 tracks CTRL, CTRL_S, TRIM_S, SINK_S, SINK_M, VSS shield, VCAP_S, VSS shield, VCAP_M, across the width |
| left, above | row 2: M2M M2BM M2S M2BS on a VSS rail, XPM XPS in one n-well on a VDD rail; then channel 2: DIS_M DIS_MB DIS_S DIS_SB PRE_MB PRE_SB DUMP_S VDD |
| right, above | MIM row M M S M M on one met3 sheet (VSS, all bottom plates); each top plate drops on a met4 stub to its VCAP track |

- Devices are the kit's generators (nf 1, guard ring on, ring met1 on its bottom side). Each ring
  ties to VSS (p tap) or VDD (n tap) through that strip and the row's rail. VSS taps the substrate
  only.
- Terminals reach the tracks on met2; every track starts at the left edge, where its port is
  labelled (VSS on the row 1 rail, met1). The ports are Magic ports 1 to 14 in the port list's
  order. SINK_M and SINK_S are labelled too.
- A met2 spine at the left joins the two VSS rails. met2 risers in row 1's gaps join the rail to
  the sheet and the shields.
- The VCAP tracks lie between VSS shields and the sheet, away from SINK_M/SINK_S. Extracted coupling
  is VCAP_M to VCAP_S 0.28 fF and VCAP_S to SINK_M 0.24 fF (VCAP_S to VSS is 23.5 fF of wiring).
- No met3 other than the sheet comes within 1.34 um of a cap (capm.11). Row 2 shifts right until its
  pads clear row 1's drain risers. Before writing, the script checks its own met1 to met4 for shorts
  and spacing between nets.
- Checked clean also with other sizes: all devices at least size, every L and W about twice as large,
  and caps of 25 x 14 um.

## Room left

Little of the box is empty: about 6 x 13 um right of the MIM row, above M3T. The MIM row takes 68 x 12 um
of its own. Putting it over the devices (cap_mim_m3_1 needs only met3 free below) would save
most of that, but only once the channel 1 tracks come off met3.
