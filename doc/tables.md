# Device tables

The sizing tool starts from tables of the kit's 1.8 V transistors, so that a sizing step is a lookup and not a fresh simulation. `tool/tables.tcl` writes one ngspice deck per process corner from `tool/tables.sp.in`, runs the five decks at once, each in its own folder `build/tables/run/CORNER` with one ngspice thread, and converts the runs into one table store per device and corner, `build/tables/CORNER/DEVICE.tbl`. A corner's run folder is removed once its stores have been written and read back, so `build/tables` holds only what the lookups read (420 MB). Make rebuilds them when the deck template, the grid in `tool/tables.tcl` or the kit's FET model and corner files change.

The tables hold nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt. The comparator's preamplifier and starved inverter use the lvt devices, so they are tabled with the same grid as the standard ones.

## Conventions

- Biases are source-referenced magnitudes. For a pfet, vgs, vds and vsb stand for VSG, VSD and VBS, and ID, gm and gds are magnitudes. The deck gets this by driving the pfets from the nfet sources through VCVS of gain -1.
- ID, gm and gds are stored per um of W. VT is the model's own vth and is stored as it is.
- W is the width of one finger (nf = 1). A wider device is looked up per finger and multiplied.
- The decks give no junction areas, so the tables hold channel quantities. The drain junction leaks a few pA at 125 C, which the tables leave out.

## Grid

| axis | nodes |
|---|---|
| L (um) | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 2, 3, 4, 8, 16; pfet_01v8_lvt 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4, 8, 16 |
| W (um) | 0.42, 0.55, 1, 3, 7 |
| VGS (V) | 0 to 1.98 in 10 mV steps (199 nodes) |
| VDS (V) | 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.9, 1.35, 1.98 |
| VSB (V) | 0 and 0.4 |
| temperature (C) | -40, 27, 125 |

The kit's models are binned, and inside a bin every binned parameter is linear in 1/L and 1/W. Most nodes therefore sit on bin edges (L 0.18 to 8 um, W 0.55 to 3 um), so that an interval rarely straddles a change of slope. L = 0.35, 0.75 and 3 um were added where the comparison below showed the widest errors inside a bin.

## Table files

A table exists in two forms, which give the same lookups to the last digit.

The text form is a Tcl dict that `dict get` reads directly. It names its device, corner, generator and source deck, the units, and the axis order `temp vsb vds vgs l w`, which is the only order accepted. Each quantity (`id`, `gm`, `gds`, `vth`) is a block of lines, one line for each (temp, vsb, vds, vgs) point holding every (L, W) node. The committed excerpt and the tests' planted tables are text tables. The loader checks every axis for numbers in strict order, every line for its count and every value for a number, and names the file and line of the first fault. A whole text table of the build would take 1.5 s to read and about 270 MB of Tcl objects.

The build writes the store, `DEVICE.tbl`. Its first line is `kuslope-table-store 1 N`, and the N bytes after it are a header in the same dict form, with the axes but without the blocks, and a CRC-32 for each slice. The values follow as little-endian doubles, quantity by quantity in the order `id gm gds vth`, each in the text form's order. A slice is one temperature node of one quantity (238,800 values, 1.9 MB for the standard devices). Opening a store reads only its header, checks the axes as for text and checks that the file holds every value of every quantity. A lookup reads the slices that its nodes lie in, once per process, and checks each against its CRC. The store holds exactly the doubles that the text form's numbers parse to, so the conversion still writes ID, gm and gds with six digits.

We measured an SQLite file through Debian's Tcl binding against the store before choosing. With one slice in a table keyed by offset, reading the four blocks of a lookup with VDS, VGS, L and W between nodes took 60.7 us with one query a block and 14.5 us with binary scans, and the slice took 4.1 MB in SQLite against 1.9 MB (`doc/studies/store_sqlite.tcl`, one run on one core).

| fault | message names |
|---|---|
| missing store and text table | both paths |
| first line or header garbled, entry missing | the file and the entry |
| file short by any number of bytes | the quantity that is short and its count |
| file too long | the byte counts |
| a changed byte | the quantity and the temperature of the slice, when a lookup reads it |

## Lookups

`kuslope::tables::lookup POINT QUANTITY` returns ID in A, gm and gds in S and VT in V at a point `{device corner temp l w vgs vds vsb}`. The value is multilinear between the bracketing nodes of all six axes, in these coordinates:

| axis | coordinate | reason |
|---|---|---|
| L, W | 1/L, 1/W | the binned parameters are linear in them |
| VDS | ln VDS | the triode current is nearly proportional to VDS |
| VGS, VSB, temperature | as they are | |

ID, gm and gds are interpolated as ln of the value times the node's L, because below threshold they run exponentially with VGS and above it they go with W/L. VT is interpolated linearly. Where a node holds a value that is not positive, the lookup falls back to a linear blend. The bracket search works on rising and falling axes alike. A point outside any axis, even by a little, is an error and is never extrapolated.

`vgs_for_id` returns the VGS that gives an ID at a point. Because ln ID is linear in VGS between two nodes, it is the exact inverse of `lookup`. `gm_over_id` returns gm/ID at the VGS that gives an ID.

A sizing run asks for the same points many times over: `make design` makes 955,599 lookups of 231,514 different points and 39,127 `vgs_for_id` calls of 20,767 (`doc/studies/lookup_counts.tcl` at the commit that brought the store). A process therefore keeps every result, each axis coordinate's bracket, and the nodes and weights of the temperature, VSB, L and W of a point (its frame), which a bisection over VGS and VDS leaves as they are. `kuslope::tables::use` clears all of them. The weights still multiply in the order of the axes and the sum runs over the nodes in the same order as before the store, so `make design` writes the same `design/tile.tcl` as it did from the text tables, which sign-off's `[[rebuilt]]` check compares.

## Accuracy against ngspice

`tool/tables_check.tcl` simulates each device directly at four points that lie between nodes in L, W, VGS and VDS, on sources of its own, with the pfet biased below its source and ID read from the drain source's current. That deck is written apart from the table deck, so a swapped W and L, a sign slip on the pfet or a factor of 2 shows up. `tests/tables_sim.test` runs it at ff and ss, -40 and 125 C, and requires ID within 2 %, gm within 5 % and VT within 5 mV.

| point | L (um) | W (um) | VGS (V), nfet / pfet / nfet_lvt / pfet_lvt | VDS (V) | VSB (V) |
|---|---|---|---|---|---|
| saturation | 3 | 2.5 | 1.005 / 1.405 / 0.805 / 1.005 | 0.75 | 0 |
| moderate | 0.6 | 0.7 | 0.655 / 1.105 / 0.455 / 0.655 | 1.05 | 0 |
| triode | 0.3 (pfet_lvt 0.42) | 0.7 | 1.705 | 0.075 | 0 |
| stacked | 12 | 1.8 | 0.905 / 1.305 / 0.705 / 0.905 | 0.53 | 0.4 |

`make check-tables` (run on the tables built on 2026-12-24) gave 187 of 192 comparisons inside their limits. The largest errors per device:

| device | ID | gm | VT |
|---|---|---|---|
| nfet_01v8 | 1.06 % | 0.97 % | 2.8 mV |
| nfet_01v8_lvt | 1.61 % | 1.76 % | 1.2 mV |
| pfet_01v8 | 4.77 % | 3.90 % | 3.4 mV |
| pfet_01v8_lvt | 2.13 % | 2.53 % | 5.4 mV |

The five misses are all pfets at -40 C, and they are kept as listed misses in `tests/misses`. `doc/studies/table_misses.tcl` looks each missed point up again with one axis moved onto a node:

- At the body-biased point (L = 12 um, W = 1.8 um) ID is 3.5 % low at ss and 3.6 % low at ff. With W on the 1 um node the error is 0.1 %, so it comes from the 1 to 3 um interval.
- At the moderate-inversion point (L = 0.6 um, W = 0.7 um) ID is 4.8 % high for pfet_01v8 at ss. With L on the 0.5 um node it is 1.1 %, and with W on the 0.55 um node 0.5 %, so both intervals add to it. The current there depends exponentially on VT, and VT does not run linearly in 1/L and 1/W.
- pfet_01v8_lvt at ss misses ID by 2.1 % at the same point and VT by 5.4 mV at the triode point (L = 0.42 um).

The 0.75 um length node removed three misses of an earlier build without it (8 of 192), at about 10 % more build time. Going by the study, nodes at W = 0.75 and 2 um should remove most of the rest, for about 40 % more.

The unit tests in `tests/tables.test` need no ngspice run. They use the excerpt in `tests/cases/tables` (every corner and device at L of the least, 1 and 8 um, W of 0.42 and 1 um, VSB 0, VDS 0.1 and 0.9 V, every tenth VGS node), which `make excerpt` writes from the built tables, and a planted table whose VT and ln(ID L) are linear in the interpolation coordinates, so that interpolation must return them exactly on unequal spacings in both axis orders. `tables_sim-2.0` checks that the committed excerpt is what the tool writes from a fresh build.

## Build and lookup time

`make bench-tables` (`tool/bench_tables.tcl`) runs each of these three times and prints the least, median and greatest wall time and the peak resident memory of the largest process: the build of all five corners on two cores, `size` from the built tables on one core, and one process that times 10,000 lookups of ID and 10,000 `vgs_for_id` calls at points drawn with a fixed seed inside the grid of nfet_01v8 at tt, every axis between nodes, each kind from fresh caches. With `-root` it measures another checkout, whose lookups it times with this checkout's timing step. The figures below are the medians of one run of the script on each commit, made at the same time on this 8-core machine, the earlier commit on cores 2 and 3 and the store on cores 4 and 5.

| step | text tables, f157ba7 | store, d5a802b | goal |
|---|---|---|---|
| table build, two cores | 178.2 s, 1054 MiB | 192.9 s, 1230 MiB | 120 s (the plan's item), missed |
| `size` from built tables, one core | 111.5 s, 5422 MiB | 9.4 s, 308 MiB | 10 s and 500 MB, met |
| lookup of ID at a new off-node point | 121.0 us | 98.9 us | |
| `vgs_for_id` at a new off-node point | 193.8 us | 274.0 us | |
| process of the lookup timing | 8.6 s, 761 MiB | 4.8 s, 64 MiB | |

Both runs of `size` wrote the committed `design/tile.tcl`. Sizing gains from the lookups that it repeats and from the frames, and above all from not reading the tables whole. A lookup at a new point costs about the same as before, because the interpolation still runs in Tcl over up to 64 nodes. `vgs_for_id` at a new point is slower than it was, because each step of its bisection scans a block of the store for every outer node, where the text form's values were one list lookup away. Sizing asks it for 20,767 different points, so this costs sizing at most about 1.7 s.

The build misses the plan's 2 minutes. Each corner spends about 53 s of CPU in ngspice, which evaluates 230 device instances at 199 VGS points in 60 runs, so five corners take at least 133 s on two cores before any conversion. The conversion of one corner on one core (`taskset -c 7`) took 10.7 s to read and check the run data, 3.1 s to write the four stores and 1.9 s to read them back. In `make tables` with all five corners at once on eight cores it took 15.3 to 16.3 s a corner with the text form and 17.2 to 18.1 s with the store. During development a grid of three widths (0.42, 1 and 5 um) and eleven VDS nodes, interpolated in ln L, 1/W and linear VDS, built in about 110 s, but it missed the ID limit in triode and across the width bins for every device. That run's script was not kept. We kept the accuracy and left the goal unmet.
