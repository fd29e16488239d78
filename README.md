# kuslope

kuslope sizes, draws and signs off a capacitor-discharge time register whose discharge slope is held by a master-slave calibration loop, on SKY130 at 1.8 V. A master register is discharged once per REF cycle and a loop sets the gate voltage CTRL of its current sink so that the register falls from VDD to VDD/2 in exactly Tref. A slave register, four times smaller, gets the same slope and stores pulse widths for a wake-up receiver that measures OOK and PWM symbols in the time domain.

The project holds a Tcl sizing tool and the calibrated tile that it produces: device tables of the kit's transistors, the sizing result in `design/tile.tcl`, emitted xschem schematics and symbols, Magic Tcl layout generators, ngspice testbenches and their measurements. The circuit follows "A novel time register with process and temperature calibration", Sections II and III.

## Setting up

The machine must have Magic, netgen, xschem, ngspice and KLayout on the PATH, the sky130A PDK in `$PDK_ROOT`, and the installed sign-off command `signoff`. Tcl, tcllib and make come from Debian's packages.

```
make          # builds the device tables, a fresh sizing result and the default tile's views under build/
make check    # runs the tests, then signoff run signoff/kuslope.toml
```

The tests end with a line `N passed, N failed, N skipped`. A failing test that is listed in `tests/misses` with its reason is printed as a miss and does not fail the run. A skipped test fails it. Each run writes its report and scratch files to a folder of its own, `build/tests/runPID`, so two runs can overlap. The folder is deleted when nothing fails and kept otherwise.

`make views` copies the emitted schematics and symbols into `xschem/`, where they are committed. They are generated files and are checked against a fresh build in every sign-off.

## Device tables

`make tables` runs one ngspice deck per process corner, all five at once, and writes a table of ID, gm, gds and VT for nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt to `build/tables/CORNER/DEVICE.tbl`, a binary store that the lookups read a slice at a time. The tables are rebuilt when the deck template `tool/tables.sp.in`, the grid in `tool/tables.tcl` or the kit's model files change. The whole build takes about three minutes on two cores. The grid, the interpolation and their accuracy are described in `doc/tables.md`.

```
% source tool/tables.tcl
% kuslope::tables::lookup {device nfet_01v8 corner ss temp -40 l 8 w 1 vgs 0.95 vds 0.9 vsb 0} id
% kuslope::tables::vgs_for_id {device nfet_01v8 corner ss temp -40 l 8 w 1 vds 0.9 vsb 0} 2.5e-6
```

| target | does |
|---|---|
| `make tables` | builds the tables |
| `make check-tables` | prints lookups against direct ngspice operating points at ff and ss, -40 and 125 C |
| `make time-lookups` | times 100,000 lookups and as many `vgs_for_id` calls |
| `make bench-tables` | wall time and peak memory of the table build, of `size` and of the lookups, three runs each (`tool/bench_tables.tcl`, not part of CI) |
| `make excerpt` | rewrites the excerpt in `tests/cases/tables`, which the unit tests read |

## Sizing

`make design` runs the sizing procs on the input `design/spec.tcl` and the device tables, and writes `design/tile.tcl`, from which every view of the cells is built. `make` writes a fresh result to `build/design/tile.tcl`, with a report per point in `build/design/sizing.txt`, and sign-off fails if the committed file differs from it. The procs, their models and the comparison with simulation are described in `doc/sizing.md`.

```
% source tool/design.tcl; source tool/tables.tcl; source tool/sizing.tcl
% kuslope::tables::use build/tables
% set spec [kuslope::sizing::load_spec design/spec.tcl]
% set register [kuslope::sizing::size_register $spec]
% kuslope::sizing::predict_lock [kuslope::design::load design/tile.tcl] {process ss temp -40 vdd 1.62 mim high}
```

| target | does |
|---|---|
| `make design` | sizes the registers and the comparators and copies the result to `design/tile.tcl` |
| `make check-sizing` | compares the predicted lock CTRL and master current with the regs bench at the seven locked corners (`GRID=1` for the 45-point grid), then the comparators' predicted delay, current and phase margin with the study |
| `make comparator-table` | runs the trip bench on the schematic and on the extracted tr_comp at the seven locked corners and writes `design/tr_comp_extracted.tcl`, from which `make design` centres the zeroing levels and sizes the zeroing loop with the layout's wiring (about 2 minutes on eight cores) |
| `tclsh doc/studies/comparator.tcl` | the comparator sizing study: every recorded attempt at the eight study points, with 40 mismatch samples (about 10 minutes on six cores) |
| `tclsh doc/studies/comparator_round2.tcl` | the study's second round: attempts 13 to 18 over consecutive REF cycles from power-up and in the slave's user mode, with the bias cell, at the eight points and two crossings, with 40 mismatch samples at three points (about 110 minutes on eight cores) |
| `tclsh doc/studies/bias_loop.tcl` | the bias cell's loop gain and phase margin at the study's ten points, the loop broken at the follower's gate (about 1 minute) |
| `bash doc/studies/step_attempts.sh [NAME ...]` | the attempts at tr_regs's turn-on step, each a clone in `build/attempts/NAME`, extracted at tt with 40 samples and at the seven locked corners (about 1.5 minutes an attempt on eight cores) |

## Benches

The plan asks for xschem testbenches emitted from the sizing result and driven by a CACE datasheet, with ngspice control scripts written from Tcl as the fallback. We use the fallback. Each bench is a plain ngspice deck that `tclsh tool/kuslope.tcl bench NAME` writes from its template in `benches/` (`make benches`), with a post-processing script beside it. The reason is that `signoff run` runs these decks on the extracted cells at every locked corner and holds every figure that sign-off judges, so a second harness would only measure the same figures again. The CACE datasheet comes with the hand-over views (symbol, LEF, Verilog-A model), which are listed in `signoff/pending`.

| bench | cell | kind | figures |
|---|---|---|---|
| `regs` | tr_regs | deck and `benches/regs_post.tcl` | slopes, current ratio, pause, turn-on step, CTRL step |
| `trip` | tr_comp | deck and `benches/trip_post.tcl` | both trips and delays on the last of 12 REF cycles from g2 at 0 V, the slave's slope-equivalent trip, cycles to converge, current |
| `zeroing` | tr_comp | deck and `benches/trip_post.tcl` | from g2 at the fine level: the slave's trip after one isolated zeroing against the converged one |
| `settle` | tr_comp | the trip deck over 60 REF cycles and `benches/trip_post.tcl` | both trips on the last cycle and their change over the last 10 cycles, at ss_cold_low |
| `lock` | tr_comp | deck and `benches/trip_post.tcl` | both trips, delays and register slopes on the last of 12 REF cycles from g2 at 0 V, with each register's slope set so that its comparator's edge meets REF's fall |
| `loop` | tr_comp | `tclsh benches/loop.tcl` | the zeroing loop's phase margin, opened at the pair's stored gate |

Each comparator bench drives a register of the tile's MIM units and wiring. An ideal switch holds it on a source that falls at (VDD/2)/Tref from the rise of REF until 5 ns after REF falls. There the switch opens, and the tile's precharge pfet, its gate driven with 0.2 ns edges, brings the register back towards VDD until 2 ns before its next discharge, as tr_regs' precharge does from 5 ns after REF falls. The zeroing starts 15 ns after REF falls, with the register wherever its precharge has brought it. The trip is read on a line fitted to the register from 50 ns into its discharge to its crossing of the fine level, taken where the output rises through VDD/2, and only if the output rises before the zeroing starts. In the locked tile the discharge ends at REF's fall, which the output's edge meets, so the register starts its precharge at the trip less slope times delay; the bench's register starts it 40 to 45 mV below VDD/2, which is up to about 50 mV higher at the slow corners and about 25 mV lower at ff_cold_high (the trips and delays of doc/tr_comp.md "The drawn cell"). The master is back at VDD before the zeroing either way.

The `lock` bench puts each register where the tile's loops would. Its source falls at k times (VDD/2)/Tref, and a linear stand-in for the tile's loops sets k on 10 pF for each register apart: while REF is high, a risen output takes charge off k, and from REF's fall until the precharge starts, an output still low adds charge, so k settles where the output's edge meets REF's fall. The slave runs the master's REF cycle, as with CAL_S high. A comparator whose last edge lies more than 0.1 ns from REF's fall gives no figure. Its slope figure is the stand-in's part of the slope row: it leaves out the register's own departure from a straight line, which the tile bench will hold.

`make mc` runs the trip bench's Monte Carlo (`N=40` samples by default) on the extracted tr_comp at ss_cold_low and ff_cold_high, outside CI.

Every package that the plan names is served: the tools above are on the machine, Tcl and tcllib come from Debian, and CACE is on PyPI (the `cace` package for Python 3.11). CACE is not installed yet, because nothing imports it before the datasheet is built.

## Sign-off

Sign-off is `signoff run signoff/kuslope.toml`, and its last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which holds the rows of the specification that are not met yet and every part of the plan that is not built yet. No release is cut while that file holds a row.

The specification is `signoff/kuslope.limits.toml`, a locked copy that is never edited. The project's own design targets are the rows named `own_*` in `signoff/kuslope.toml`.

## Cells

| cell | contents | state |
|---|---|---|
| `tr_regs` | master and slave registers with MIM units, steering pairs, precharge and the M3 array with the slave trim device | sized by the sizing tool, drawn (76.3 x 31.2 um), clean in DRC, LVS and extraction, open-loop bench `regs` with every own row met (`doc/tr_regs.md`) |
| `tr_comp` | zeroed master and slave comparators with their zeroing levels (`doc/tr_comp.md`) | sized by the sizing tool after the comparator study's two rounds (`doc/studies/comparator.md`), with native coarse and fine switches and its levels centred on the drawn cell's delays; drawn (131.8 x 108.7 um), clean in DRC, LVS and extraction, benches `trip`, `zeroing`, `settle`, `lock` and `loop`; the trip rows are met, on the trip bench and in lock, and the slave's slope shares, its locked slope at three corners, the isolated zeroing and the area are open (`signoff/pending`) |
| `tr_bias` | VGS/R bias cell for the comparator tails | sized by `size_bias` and run at schematic level in the comparator study (`doc/sizing.md`, section "Bias"); not drawn yet |

The remaining cells of the tile are listed in `signoff/pending`.

## Folders

| folder | contents |
|---|---|
| `tool/` | the Tcl tool: design loader, device tables, schematic emitter, bench emitter, measurements |
| `design/` | sizing input and result of the default tile |
| `xschem/` | emitted schematics and symbols (generated) |
| `layout/` | Magic Tcl layout generators, one per cell |
| `benches/` | testbench templates and their post-processing |
| `signoff/` | sign-off configuration, locked limits, open items |
| `tests/` | unit tests (`tclsh tests/all.tcl`), our own inputs in `tests/cases` |
| `doc/` | design notes and the design review table |
