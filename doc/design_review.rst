Design review findings
======================

Each finding of the architecture review has a row here with the failing case, its severity, the fix in the design and the test or run that covers it. A row whose cover lives in a cell that is not built yet names that cell and stays open. The open cells are also listed in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - state
   * - R1
     - M3 pulls its drain to 0 V while M2 is open, and the next turn-on refills that node by 8 to 11 mV, about 1 ns of stored time on the slave and over 1 % of slope on the master.
     - serious
     - M3 never stops. Each register steers it with M2 and M2B, the slave dump DUMP_S follows VCAP_S and the master dump is VDD.
     - ``regs`` bench rows ``own_pause`` (at most 0.2 ns over Tin of 10, 50 and 90 ns and holds of 20 and 500 ns) and ``own_step`` (at most 1.6 mV) at every locked corner, and the same two over 40 mismatch samples (``own_pause_mc``, ``own_step_mc``). Measurement tests in ``tests/measure.test`` and ``tests/bench.test`` plant a pause error just inside and just outside 0.2 ns and steps on a behavioural stand-in.
     - covered at the corners and over mismatch; the step's own row is R1.1
   * - R2
     - A slave M3 of 0.5/4 against four such units gives a current-ratio sigma of 1.6 to 1.8 %, so stored time fails in about a quarter of parts. CI sampled only the trip row.
     - serious
     - M3 units of W 1 um and L 8 um in one common-centroid row with dummies, and the slave trim (R3) for what remains. The sizing tool chooses the unit with the ratio sigma as a constraint and predicts 2.25 % at 3 sigma at tt, against 2.28 % in the regs bench Monte Carlo.
     - ``regs`` bench row ``own_ratio_mc`` (40 fixed-seed samples, 3 sigma within 5 %, half the trim range) and the trim-range rows ``own_trim_low_mc`` and ``own_trim_high_mc``. Stored time over mismatch comes with the tile bench and ``make mc``.
     - covered for tr_regs; tile open
   * - R3
     - Master and slave comparators do not cancel. Trip sigma is 7 to 14 mV with small inputs and kickback into 1 pF and 0.25 pF differs by about 0.5 ns.
     - serious
     - The slave trims itself against Tref through its own comparator while CAL_S is high. Each comparator zeroes its own offset before every discharge (C3). The comparator sizing study gives a slave trip sigma of 1.4 mV at tt after zeroing (attempt 13, 40 samples).
     - ``trip`` bench Monte Carlo (tr_comp), tile ``stored_time`` with the trim (tr_trim, tr_tile).
     - open
   * - R4
     - The decision flip-flops start unknown after EN, and a false first reversal leaves the loop crawling in the fine gear past 20 us.
     - serious
     - EN low clears both flip-flops and holds the tails off. The reversal detector is armed after two decisions and eight REF cycles.
     - Tile bench at ss_cold_low and ff_cold_high with each start state forced by .ic (tr_pd, tr_tile).
     - open
   * - R5
     - A 10 pF C_CAL preset from the 450 kOhm VDD/2 divider is near 0.09 V when EN rises, and it drags the stabiliser reference down.
     - serious
     - C_CAL has its own low-impedance preset path, on only while EN is low.
     - Tile bench started with C_CAL and the stabiliser output at 0 V (tr_gm, tr_tile).
     - open
   * - R6
     - ``lock_us`` passes a loop parked at a rail and fails a good loop whose final mean includes the line step.
     - serious
     - The final mean is taken over 22 to 24 us and only when the decision takes both values there.
     - ``pd_swapped`` fault with each start state, a railed stand-in that gives no figure (tr_tile).
     - open
   * - R7
     - A slope taken across write and read puts the hold into the slope.
     - moderate
     - The slope is taken on one uninterrupted discharge, and only when both crossings fall inside it.
     - The ``regs`` bench already measures both slopes on uninterrupted discharges. The tile measurement test with a hold comes with tr_tile.
     - open
   * - R8
     - Each M2 closing kicks M3's gate with its channel charge, 3.9 mV on a 2 pF C_CAL.
     - moderate
     - Removed by the steering of R1. C_CAL is at least 2.1 pF.
     - ``regs`` bench row ``own_ctrl_step`` (at most 0.5 mV, half a fine step) with CTRL through 10 MOhm onto 2.2 pF and CTRL_S through the 800 kOhm, 2 pF filter. Tile ``ctrl_ripple_mv`` later.
     - covered for tr_regs
   * - R9
     - With no hold limit, precharge-switch leakage at 125 C moves the slave by 12 to 45 mV/us.
     - moderate
     - The slave holds at most 500 ns, and the switches are sized for leakage at 125 C. The sizing tool sizes the slave precharge PMOS for its recharge inside SET_S and for a hold leakage inside 0.15 ns over 500 ns at 125 C, which gives 0.6/0.25 um at 0.57 of that share. At L = 0.15 um a slave device leaked 18 nA at ff, 125 C, 1.62 V and broke the pause row. The leakage lookup was compared with an ngspice operating point (108 pA against 102 pA).
     - ``own_pause`` includes the 500 ns holds at ss_hot_low, ff_hot_low and fs_hot_low. Tile reads after 500 ns later.
     - covered for tr_regs
   * - R10
     - Fault re-runs at seven corners make CI too long for two cores.
     - moderate
     - The tile deck's CPU time is measured in its first step, and the bench splits if CI does not fit.
     - ``taskset -c 0,1 bash .ci/run`` with the time of each stage.
     - open (tr_tile)
   * - R11
     - A PTAT or beta-multiplier bias gives 38 to 60 uA at ff, 125 C, 1.98 V.
     - moderate
     - VGS/R bias on the high-sheet poly. Budget redone with M3 always on.
     - ``idd_ua`` at every corner against the tool's current prediction (tr_bias, tr_tile). ``predict_current`` gives the registers' share, 14.9 uA at most (sf, 125 C, 1.98 V, MIM high); the comparison waits for the tile bench.
     - open
   * - R12
     - The stored-time budget left out offsets that exist only on the master side.
     - moderate
     - With the slave trim they move to the slave's own flip-flop and the REF against IN_S window, both budgeted.
     - Tile ``stored_time`` at every corner (tr_trim, tr_tile).
     - open
   * - R13
     - With slave M3 doubled, long writes trip the comparator, and skipping them would hide the fault.
     - moderate
     - A write that trips the comparator counts as a stored-time miss.
     - ``slave_m3_doubled`` fault and a measurement test with a tripping write (tr_tile).
     - open

Turn-on step of tr_regs
-----------------------

The hand calculation and the attempts are in the tr_regs notes, section "Turn-on step". The study is ``bash doc/studies/step_attempts.sh``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - state
   * - R1.1
     - With the sizing tool's pairs (master 0.84/0.5, slave 0.5/0.5 um) and 0.2 ns DIS edges, the register step is 1.92 mV at 3 sigma over 40 samples at tt, extracted, against the 1.6 mV of own_step_mc. The slave sits 0.85 mV high with a sigma of 0.35 mV. That sigma is the VT difference of M2 and M2B on the sink's 5.7 fF, 70 % of which is wiring.
     - moderate
     - The slave's DIS_S and DIS_SB change in 0.4 ns, the master's in 0.2 ns. The longer break between the slave's complementary edges takes 0.8 mV more from the slave's register, which cancels its overlap and channel charge. The break costs a stop what it costs a start, so own_pause keeps its figure. Dummy switches on the registers were tried first: each moved the slave's step past zero and broke own_pause by 0.1 to 0.2 ns.
     - ``regs`` bench at every locked corner and over 40 samples in ``signoff run``: own_step 0.19 to 0.57 mV and own_step_mc 1.06 mV. ``tests/bench.test`` bench-1.1.1 checks the edge times in the deck. The 0.4 ns edge time of the slave driver is checked when tr_trim is built.
     - met in tr_regs; the driver is open (``unbuilt:case:slave_dis_edge``)

Second review of the plan
-------------------------

These cases were found by reading the plan. Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 22 8

   * - #
     - case
     - fix
     - covering test or run
     - state
   * - S1
     - A fall-back run limit of 4 to 8 is shorter than the fine return from a coarse overshoot (up to 20 cycles), so the loop hunts between fall-back and track for landings between about 8 and 20 mV. With a limit of 4 a 6 mV line step from lock starts the same hunt. The gear model ``tclsh doc/studies/gear_hunt.tcl`` locks from 17 of 81 landings at a limit of 4, 33 at 8, 65 at 16 and all 81 at 24 and 30, and after the line step it never locks again at a limit of 4.
     - The run limit must exceed the longest fine return from a coarse overshoot at any corner (coarse step over fine step plus margin, about 24 to 30 cycles). The tr_pd sizing proc picks it.
     - Tile bench landings across the whole coarse step and after a line step (tr_pd, tr_tile).
     - open
   * - S2
     - A slave M3 drawn equal to a master unit already gives the full Idis/4, so a trim device in parallel can only add current. A part whose slave M3 is 5 % strong keeps about 2 ns of stored-time error.
     - The fixed slave M3 is drawn at W 0.9 um against 1.0 um for a master unit, so M3T supplies about 10 % at its nominal point and the trim can move the slave both ways.
     - ``regs`` rows ``own_trim_low_mc`` (slave slope with M3T off stays below the master's in every sample) and ``own_trim_high_mc`` (with TRIM_S at CTRL_S it stays above). Stored time over mismatch comes with the tile bench and ``make mc``.
     - fixed in tr_regs
   * - S3
     - The slope budget shares add to 1.70 %, and a 3 mV trip sigma adds 1.1 % at 3 sigma at 1.62 V, which the trim cannot remove. Nothing samples the slope over mismatch.
     - Total trip mismatch, stabiliser and replica included, must get a share inside the 2 % slope budget, with offset cancellation if sizing cannot reach it, and a project row for the 3-sigma slope over mismatch.
     - tr_comp sizing and a tile Monte Carlo slope row. The comparator sizing study meets the 0.70 % share with zeroing: 0.47 % at 3 sigma over 40 samples at tt (attempt 13).
     - share met in the study; trip bench and tile row open
   * - S4
     - Leakage of about 0.7 nA at 125 C on a 1 pF C_TRIM moves TRIM_S by 0.7 mV/us. With M3T at 10 % of the slave current and 4 to 5 per volt that is about 0.03 ns of stored time per us, so the error passes 1 ns after about 35 us of CAL_S low, while the tile bench ends about 11 us after CAL_S falls.
     - The port table must state the longest CAL_S-low time, C_TRIM droop must be budgeted for it at 125 C, and a bench must read stored time at the end of that hold.
     - tr_trim and a tile bench that holds CAL_S low for the stated time.
     - open

Comparator reviews
------------------

The first comparator review (C1 to C5) and the second (C6 to C9) read the plan's preamplifier, starved inverter and trip stabiliser. The comparator sizing study (``tclsh doc/studies/comparator.tcl``, doc/studies/comparator.md) ran that plan as its attempt 1 and replaced it by a zeroed current-mirror comparator (doc/tr_comp.md). The figures in the state column are the study's, attempt 13, at the eight study points.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - state
   * - C1
     - The standard pfet_01v8 is nearly off at a VDD/2 trip, so a self-biased inverter trips at 0.66 V at tt and the ramp trip is -182 to -455 mV.
     - critical
     - lvt devices wherever a device must conduct near VDD/2: the pair, the loads and mirrors, the input and zeroing switches and the NOR's input.
     - Study ramp runs at every point; the trip bench (tr_comp).
     - fixed in the circuit; trip bench open
   * - C2
     - The starved inverter's ramp trip shift is -67 to -199 mV over the corners against a 4.0 to 5.0 mV share.
     - critical
     - No starved inverter. The current-mirror output trips where the two halves of the pair carry equal current, the offset is zeroed, and the zeroing level sits 2.5 % above VDD/2 to centre the delay. The plan's chain (attempt 1) gave 1.9 to 10.7 % at seven points and a trip of +419 mV at ff_hot_high.
     - Study: slave slope-equivalent trip at every point. Trip bench own row at 0.50 % (tr_comp).
     - -0.48 to +0.38 %, met in the study
   * - C3
     - Trip sigma of the starved inverter is 6.6 to 100 mV at the budget current.
     - critical
     - The whole chain of each comparator is zeroed before every discharge. Without zeroing (attempt 2) the slave trip is 5.9 % at 3 sigma.
     - Study Monte Carlo, 40 fixed-seed samples at tt. Trip bench own row at 0.70 % (tr_comp).
     - 0.47 % at 3 sigma, met in the study
   * - C4
     - A replica at equal current density adds its own mismatch before the amplifier and the divider.
     - major
     - No replica. The zeroing level's resistors set most of the residue: 4.8 mV sigma with two res_xhigh_po of 0.35 by 100 um (attempt 7), 0.86 mV with 1.41 by 800 um (attempt 13). ``size_comparator`` takes the kit's resistor mismatch and predicts 0.90 mV.
     - Study Monte Carlo; the sigma prediction against the trip Monte Carlo (tr_comp).
     - fixed in the circuit
   * - C5
     - The input capacitance changes with the node voltage, a 0.43 % slope error against its 0.10 % share.
     - major
     - Small input gate; the capacitance is reported at 0.95, 0.75 and 0.55 VDD and its effect over the slope window computed.
     - Study input-capacitance runs; the tile slope row.
     - 0.06 to 0.19 %, over the share at 4 of 8 points
   * - C6
     - The planned preamplifier lags 11 to 13 ns on the ramp.
     - critical
     - Replaced by the current-mirror comparator. The plan's chain in attempt 1 lags 2.5 to 11 ns.
     - Study delay at every point.
     - replaced
   * - C7
     - The preamplifier's single-ended gain of 1.0 to 1.6 passes the inverter's offset to the input.
     - serious
     - The output node is a high-gain integrator and the zeroing loop stores the whole chain's offset. Loop gain 31 to 34 dB.
     - Study AC run of the zeroing loop.
     - replaced
   * - C8
     - Even a fast preamplifier gives 2.6 to 3.5 ns of delay, +2.6 % of slope, for more than the current item.
     - critical
     - The delay is 2.2 to 3.5 ns and is centred by the zeroing level's 2.5 % offset. No boost is needed with a constant tail.
     - Study delay and current at every point; tile idd_ua and slope rows.
     - slope share met; current 12.6 to 19.9 uA against 13 uA, over at 7 of 8 points
   * - C9
     - A 4/4 pair's input capacitance falls from 80 to 32 fF over the window.
     - serious
     - A 2/0.5 pair behind a split input switch: 10.7 to 17.5 fF, most of it the switches' drains.
     - As C5.
     - as C5

A fresh review of the changed plan (doc/tr_comp.md with the netlist of attempt 8) ran short ngspice decks at up to seven corners, with 1 pF and 250 fF registers and ideal sinks, and no Monte Carlo, loop AC run or tile. Its findings were fixed in attempts 10 to 13 of the study. What it checked and found to hold: the comparator adds at most 0.2 mV to a register over a 500 ns hold at 125 C, at most 0.10 ns of stored time with a fixed zeroing phase, and 0.07 mV of kick at the write start when the precharge outlasts the zeroing by 5 ns. A read leaves o1 low, and the feedback switch then lets g2 fall about 5.8 mV in 5 us at ff_hot_low, which one zeroing recovers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - state
   * - C10
     - At ss_cold_low the 0.42 um nlvt zeroing switches barely pass 0.82 V. g1 is still at 1.35 to 1.41 V after the 13 ns coarse phase and 0.88 to 0.97 V after the 7 ns fine phase, o1 stays at the rail, and the slave trip is +36 to +44 mV.
     - critical
     - Coarse switch 1.0 um and fine switch 2.0 um wide, phases of 10 and 20 ns (attempts 9 and 12). The first two or three master decisions after EN are taken before g2 has settled, which tr_pd's arming count must cover.
     - Study, second round: the cycles bench counts REF cycles to convergence, and the power-up bench starts g2 at 0 V and 50 mV below and above its converged value. Attempt 18 settles within 0.05 % in 1 to 3 cycles at all ten points. On the extracted cell the ``trip`` bench starts g2 at 0 V and counts the cycles to 0.02 % (``cycles_master``, ``cycles_slave``): 5 to 8 at the seven locked corners.
     - covered in the study and on the drawn cell; at ss_cold_low the drawn cell's switches have 0.73 V of gate drive at the 9.97 % levels and the zeroing does not finish (doc/tr_comp.md "The drawn cell"); the arming count is ``unbuilt:case:arming_count``
   * - C11
     - The split input switch's middle, held by the coarse divider, cannot sink the outer switch's 0.84 uA of leakage at fs_hot_low. The inner switch leaks 0.16 uA into g1 and the shared level, and the trip follows leakage and timing (+46 mV with a 42 ns fine phase).
     - critical
     - The middle is held at VSS by an nfet_01v8 0.42/0.5 while zeroing (attempt 10 on). The inner switch then has -VDD/2 on its gate.
     - Study at the hot corners: fs_hot_low trips at -0.47 % with 32.6 dB of loop gain. The review's operating-point check (g1 current below 1 nA while zeroing) and the comparison of fine phases of 7, 14 and 42 ns come with the trip bench (tr_comp).
     - fixed in the circuit; the operating-point check and the comparison of fine phases were not run on the drawn cell and stay open
   * - C12
     - Both comparators zero on one pair of 368 kOhm levels. The slave's trip when it zeroes with the master (CAL_S high) differs from a zeroing 100 ns away (a user write) by 4.1 to 17.8 mV, up to 2.2 ns of stored time.
     - critical
     - Each comparator has its own zeroing level, and the coarse level is shared.
     - ``tclsh doc/studies/comparator.tcl -attempts 13 -samples 0 -offset 30`` against the coincident run: the slave trip moves at most 0.006 % at seven points and 0.26 % (2.1 mV) at ss_cold_low through the shared coarse level. In the second round the user operation zeroes the slave alone, 70 ns into a REF high, and its trip is within 0.063 % of the converged trip at all ten points (attempt 18). The full sweep of the SET_S phase against REF comes with the trip bench (tr_comp).
     - one phase covered in the study, and on the drawn cell the ``zeroing`` bench zeroes the slave alone 2 us after its last calibration zeroing (``own_isolated_zeroing``, unmet at 5 of 7 corners after a 30 mV pull on g2); sweep open
   * - C13
     - The study netlist has one pair of zeroing phases for both comparators, so every master zeroing disturbs a slave hold: 25 mV per zeroing on the slave register, +9.2 ns of stored time at tt.
     - serious
     - Separate ZC_M, ZF_M and ZC_S, ZF_S ports from attempt 10 on, and in the design's netlist.
     - Study benches drive the two pairs separately. The tile bench with a 500 ns hold across master zeroings (tr_tile).
     - fixed in the netlist; tile bench open
   * - C14
     - Phases at the end of REF low and the end of SET_S need delays of 75 to 95 ns after REF falls and 15 to 35 ns after SET_S rises, which spread with the corner. A fine phase that ends after the precharge drops the slave register by 36 to 43 mV.
     - serious
     - The phases start from leading edges: the master's 15 ns after REF falls, the slave's 10 ns after SET_S rises, each 20 ns coarse and 40 ns fine. The precharge outlasts the zeroing by 23 ns in REF cycles, and SET_S has a least width of 90 ns (``set_width``), so the input switch closes onto a register that has time to recover.
     - The study's user mode with an 80 ns SET_S at ten points: the write starts 0.75 to 4.0 mV above VDD, lifted by the precharge device's turn-off, and within 0.65 mV of the calibration discharge's start (attempt 18). Phase generators in tr_pd and tr_trim at the seven corners.
     - fixed in the timing; generators open
   * - C15
     - With the zeroing feedback cut (amp_output_open), g2 from the operating point sits near 0 V and the comparator never trips, which fails only if a missing crossing is a failure. Started at VDD/2, the faulted trip is -23.9 mV at fs_hot_low and -24.5 mV at sf_cold_high and passes the 45 mV row.
     - serious
     - The trip measurement gives no figure and fails when the output does not rise (study-2.2 in tests/study.test). The fault run and its must-fail are set with the trip bench from both start states, and a zeroing-recovery figure is added if one start state passes.
     - ``[[fault]]`` entries in ``signoff/kuslope.toml`` with the patch ``tests/faults/amp_output_open.patch``. On the extracted cell the faulted ``trip`` bench from g2 at 0 V gives no trip at any locked corner. From g2 at the fine level the faulted trips are +4.1 to -24.0 mV, inside the trip row, so the ``zeroing`` bench pulls the idle slave's stored gate 30 mV up before one isolated zeroing (the zeroing-recovery figure): faulted -2.7 to -4.1 % at every corner. The loop gain row ``own_loop_gain`` is -44 to -49 dB with the fault against 31 to 34 dB without it (entry ``amp_output_open_loop``).
     - caught on the loop gain; the entry on the trip row stays open while that row fails at ss_cold_low without the fault
   * - C16
     - The block draws 12.2 to 18.2 uA at the locked corners against its 13 uA item, and the tile estimate becomes 37.1 of 40 uA.
     - moderate
     - Budget at the seven locked corners; the study figure is recorded as out of reach in the sizing input, and ``size_comparator`` keeps the 8-unit tail because fewer units move the corner trip.
     - Study current at every point with the bias cell; the tile's supply_current row.
     - 13.2 to 22.8 uA over the ten points (attempt 18), 21.6 uA at ff_hot_high against the plan's 19.0 uA item (Z4); the drawn cell draws 13.8 to 24.2 uA at the locked corners without the bias cell
   * - C17
     - The input capacitance's change over the slope window gives 0.15 % at tt and 0.11 % at ff_hot_low.
     - moderate
     - As C5.
     - As C5, and loop-4.0 in ``tests/loop.test``: the AC deck of ``benches/cin.tcl`` on the extracted tr_comp at tt against ``comparator_point``'s prediction.
     - the drawn slave input is 21.0 to 26.0 fF at 0.95, 0.75 and 0.55 VDD without VCAP_S's own wiring (10.6 fF), against a prediction of 8.4 to 9.0 fF; loop-4.0 is a listed miss. The slope row comes with the tile

Third review: the zeroed comparator
-----------------------------------

The third review of attempt 13 and a separate check with the project's unused decks and seeds found Z1 to Z6 (shared design review, "Third review: the zeroed comparator"). The comparator study's second round (``tclsh doc/studies/comparator_round2.tcl``, doc/studies/comparator.md "Second round") covers each of them with attempts 13 to 18 at the eight study points and the two crossings, with the bias cell in the netlist and 40 samples at tt, ss_cold_low and ff_cold_high. The figures in the state column are attempt 18's, the circuit that tr_comp draws.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - state
   * - Z1
     - In user mode the slave's zeroing ends 8 ns before SET_S falls, and the input switch's closing pulls the register down, so the write starts 8.0 mV low at ss_cold_low.
     - critical
     - Phases of 20 and 40 ns and a least SET_S width from ``set_width``: the zeroing's end plus the precharge's recovery from the kick to 0.5 mV at the slowest point, 90 ns (``stabiliser set_min_ns``). The study runs 80 ns.
     - Study user mode at every point (``start_mv``, ``start_vs_cal_mv``); ``set_width`` against the hand calculation (comparator-9.0) and against the study at ss_cold_low (doc/sizing.md, section "SET_S width"); study_script-4.0.
     - the zeroing's kick is recovered; the register starts 0.75 to 4.0 mV above VDD from the precharge device's turn-off, within 0.65 mV of the calibration start. The tile's stored-time row decides
   * - Z2
     - The fine level remembers how often it is used: after one isolated zeroing the stored gate differs from the periodic one by 6.9 mV at ss_cold_low.
     - serious
     - Coarse phase long enough to complete, and the coarse level at the fine level's offset, so that the fine phase moves the input gate by little.
     - Study user mode: the trip after one isolated zeroing against the converged trip at every point, and in the 40 samples at three points; study-7.7.
     - met in the study: at most 0.063 % against 0.1 % (0.21 % with attempt 13). On the drawn cell the ``zeroing`` bench adds a 30 mV pull on the idle slave's stored gate: +0.29 to +0.57 %, unmet at every corner (``own_isolated_zeroing``, see S2)
   * - Z3
     - The tile's bias moves about 10 % over the corners, and the trip with it.
     - serious
     - The VGS/R bias cell of ``size_bias`` in the study's netlist, with its resistor at the point's corner, and the levels centred with it (2.80 % above VDD/2). ``size_bias`` chooses the VGS device for the resistor with and without its temperature coefficients, because ngspice holds the res_xhigh_po at its 25 C value.
     - Study bias current and trip at every point; bias-2.0 (VGS/R against the hand calculation); ``tclsh doc/studies/bias_loop.tcl`` for the cell's phase margin (77 to 81 degrees).
     - unmet: the bias is 0.32 to 0.69 uA in ngspice and the trip -0.77 to +0.71 % against 0.50 %. The drawn cell's ``trip`` bench feeds NB from the bias cell's schematic; its slave trip is -2.00 to +1.96 % with the levels centred on the extracted trips (6.12 %)
   * - Z4
     - With 1.1 times the bias the block draws 21.1 uA at ff, 125 C, 1.98 V, and the tile reaches 40.0 of 40 uA.
     - moderate
     - A smaller master (attempt 16: 6 tail units on a small level) saves 1.4 uA; it is not in attempt 18.
     - Study current at ff_hot_high with the bias cell.
     - unmet: 21.6 uA against 19.0 uA (18.1 uA with attempt 16's master and the first bias cell)
   * - Z5
     - The two zeroing dividers are about 6,700 um2 as the kit's generator draws them.
     - moderate
     - The area estimate of ``tool/area.tcl`` for every attempt; the small master level of attempt 16 saves 3,660 um2.
     - Study area estimate; area-1.0 (one divider against the hand calculation from the generator's numbers).
     - unmet: 10,048 um2 estimated against 4,500 um2 (6,389 um2 with attempt 16's master); the drawn cell is 14,319 um2 (``own_comp_area``)
   * - Z6
     - At ss_cold_low the 10 ns coarse phase does not complete, the first ramp after power-up reaches 54 mV and the slave's 3 sigma stays at 1.6 % after six cycles.
     - critical
     - Phases of 20 and 40 ns from 15 ns after REF falls; figures taken after convergence, counted in REF cycles; Monte Carlo at three points.
     - Study cycles, power-up and mismatch benches; study-7.0 to 7.5, study_script-4.x.
     - partly: every point converges in 4 to 5 cycles; 3 sigma is 0.74 % at tt, 1.72 % at ss_cold_low and 0.57 % at ff_cold_high against 0.70 %, and one sample's first ramp at ss_cold_low reaches -60.8 mV. On the drawn cell the trip converges within 0.1 % in 4 to 5 cycles and its 3 sigma at tt is -1.83 to +1.40 % (``own_slave_trip_mc``), while the trip_mc row is met at tt (-14.5 to +18.9 mV), and in lock at ff_cold_high (+11.3 to +32.6 mV, ``own_trip_mc_ff_cold_high``) and at ss_hot_low (-27.0 to -2.5 mV, ``own_trip_mc_ss_hot_low``); ``make mc`` runs ss_cold_low and ff_cold_high

Zeroing switches of tr_comp
---------------------------

On the trip bench in the tile's REF timing the drawn cell did not settle at ss_cold_low, where the nlvt zeroing switches pass the levels only in weak inversion. Three changes were reviewed before one was built, each by a fresh review of the changed plan with its own one-device and rebuilt-comparator decks: pfet T-switches beside all three switches (S rows), the levels at VDD/2 with an offset injected on the stored gate by a MIM (I rows), and native coarse and fine switches with the feedback T-switch alone (N rows), which tr_comp draws. The figures in the state column are the signoff run of doc/tr_comp.md "The drawn cell".

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - state
   * - T1
     - The trip bench's registers returned to VDD 13 ns into the coarse phase, unlike the tile's; ff_cold_high's trip_mc and ss_cold_low's settling went unseen.
     - serious
     - Benches in the tile's REF timing; own rows.
     - ``own_trip_mc_ff_cold_high``, ``own_settle_trip``, ``own_settle_drift``
     - met
   * - S1
     - A pfet_01v8_lvt beside the g1 switches has its gate at VDD and the register, near VDD, on its g1 side: 0.9 uA at fs, 125 C for 0.42/0.35 and still 2.6 nA at 0.42/4, which drains the slave register in a 500 ns hold.
     - serious
     - Not built. The coarse and fine switches became native nfets (N rows); only the feedback switch, which touches o1 and g2, has the pfet T-switch.
     - One-device leakage decks; nothing on g1 is a pfet.
     - closed by the N design
   * - S2
     - In user mode the slave zeroes once after an idle while the master keeps dumping charge on the shared coarse level, so the stored trip differs from calibration by 11 to 13 mV in the review's rebuild.
     - serious
     - Older than the change. The tile must precharge the slave before its user zeroing and align that zeroing with the master's phases, or add a dummy load that dumps when the slave does not.
     - ``own_isolated_zeroing`` on the drawn cell; the tile's stored_time row.
     - open: +0.29 to +0.57 %
   * - S3
     - The feedback pfets kick g2 at the end of the zeroing by +3 to +12 mV over the corners at 2.0/0.35.
     - moderate
     - The feedback pfets are 0.84/0.35.
     - The trip at every corner after centring.
     - met: trips -16.0 to +19.8 mV
   * - S4
     - The change did not say which NOR gives zn.
     - moderate
     - zn is the zeroing NOR's output, the complement of zany.
     - The emitted schematic's nets (xschem-7.2); the loop bench.
     - met
   * - S5
     - The coarse switch closes before the input switch opens, so the register briefly joins the coarse level when the zeroing starts.
     - minor
     - Older than the change; left as it is, its share is systematic.
     - The trip bench.
     - open
   * - I1
     - An offset injected in proportion to VDD cannot follow a delay of 3.8 to 10 ns: at ff_cold_high and ss_hot_low no capacitor keeps the slave within the 2 % slope row.
     - serious
     - Not built. The level offset follows the same law, so the slope budget's corner share stays the third round's.
     - ``own_slave_trip``; the tile's slope row.
     - open: -2.00 to +1.96 % against 0.50 %
   * - I2
     - The coarse level's DC value depends on how many comparators dump on it: 60 to 85 mV above VDD/2 in calibration, within 5 mV with the master alone.
     - serious
     - As S2.
     - ``own_isolated_zeroing``.
     - open
   * - N1
     - A slave register left discharging below about 0.35 VDD (a read left running, a long write, no precharge after power-up) makes the natives leak from the levels; the next word moves by up to 9 ns at ff_hot_low.
     - serious
     - tr_trim stops the slave's sink when OUT_S rises and keeps the idle slave precharged from power-up on (doc/tr_comp.md "Changes to the rest of the plan").
     - ``unbuilt:case:slave_read_stop``: stored_time at the hot corners with reads left running, long writes and an idle power-up.
     - open (tr_trim)
   * - N2
     - The same state in one comparator moves the other through the shared coarse level, and an unlocked master cycle that ends at 0 V leaves the next trip 30 mV low at ff_hot_low.
     - moderate
     - N1's rules; the lock bench from CTRL at its strong end.
     - The tile's lock_time row.
     - open (tr_tile)
   * - N3
     - A gap between ZC falling and ZF rising drops zany, closes the input switch and dumps the register on the fine level: 16 to 28 mV on the stored trip for 0.3 ns.
     - moderate
     - ZF rises as ZC falls within about 0.3 ns, or zany comes from one zeroing signal.
     - ``unbuilt:case:zeroing_handover``: a gap sweep with tr_pd's edges.
     - open (tr_pd)
   * - N4
     - The coarse level sits 48 to 113 mV above its divider value with both comparators dumping, so the coarse phase does little.
     - minor
     - Measured on the drawn cell: 0.17 V on average at tt. A lower divider resistance would cut it, at a current cost.
     - doc/tr_comp.md "Circuit".
     - open
   * - N5
     - The change's figures were taken at 16.5 % levels and two corners, without trip_mc.
     - moderate
     - The cell was centred at 5.88 % and run in full.
     - ``signoff run``: trip, trip_mc at tt, ``own_trip_mc_ff_cold_high``, the settle rows.
     - met

Precharge before the zeroing
----------------------------

The comparator benches now precharge each register through the tile's pfet from 5 ns after REF falls. The change below was reviewed before it was built by a fresh review of the changed plan, which ran one-device decks of the precharge pfets. Its plan also widened the slave's device to 1.5/0.25, and row P2 is why that part was not built. The figures in the state column are the signoff run of doc/tr_comp.md "The drawn cell".

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 7

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
     - state
   * - P0
     - The master was 0.74 VDD at ss_hot_low when the zeroing started, and both stored thresholds follow it through the coarse level: trip_mc at ss_hot_low reached -53.8 mV.
     - serious
     - The master's precharge pfet is sized to be back within 10 mV of VDD from 0.4 VDD before the zeroing (5.0/0.18).
     - ``own_trip_mc_ss_hot_low``; ``tests/sizing.test`` (sizing-5.1.2)
     - met: -27.0 mV at 3 sigma in lock
   * - P1
     - With the register at VDD and the bench's 7.5 mV sigma, ss_hot_low's master still lies at about -45.9 mV at 3 sigma.
     - serious
     - None besides P0: with the master precharged the sigma at ss_hot_low falls to about 5 mV.
     - ``own_trip_mc_ss_hot_low``
     - met: -27.0 mV at 3 sigma in lock
   * - P2
     - A 1.5/0.25 slave device kicks the slave 4.1 to 8.4 mV above VDD as it turns off, against 1.6 to 3.6 mV for 0.6/0.25, which adds 0.3 to 0.5 % to the locked slave slope.
     - serious
     - The slave keeps 0.6/0.25, which costs it 2.4 mV of trip at ss_hot_low against the wide device, about as much as the kick there.
     - The tile's slope row.
     - open (tr_tile)
   * - P3
     - The master's 5.0/0.18 kicks the master 2.8 to 5.6 mV above VDD, 0.35 to 0.7 % of slope, which CTRL takes up, so the trim's operating point moves by as much.
     - moderate
     - Left as it is. The trim range is ±10 %, and own_ratio_mc holds the ratio within 5 % at 3 sigma.
     - ``own_ratio_mc``, ``own_trim_low_mc``, ``own_trim_high_mc``; the tile's slope row.
     - open (tr_tile)
   * - P4
     - The master's precharge draws 0.89 mA at its peak from 5 ns after REF falls; each ohm of shared rail bounces about 0.9 mV, up to 0.11 ns of stored time on a slave read.
     - moderate
     - The tile routes the master's precharge on its own VDD strap, apart from the slave and the comparators.
     - The tile's stored_time row with the read's trip stepped over REF's fall, on extracted rails.
     - open (tr_tile)
   * - P5
     - In user mode the slave zeroes at any moment of the REF cycle, so the master's dump on the shared coarse level differs from calibration.
     - moderate
     - As S2.
     - ``own_isolated_zeroing``; the tile's stored_time row.
     - open
   * - P6
     - The slave's user zeroing 2 ns after SET_S rises found its register near 0.6 VDD, where calibration finds it near 0.9 VDD, so the two stored thresholds differ.
     - serious
     - The slave's user zeroing starts 10 ns after SET_S rises, as far into its precharge as in calibration; ``size_switches`` stops on any other ``start_ns``.
     - ``tests/sizing.test`` (sizing-5.1.1); the tile's stored_time row with tr_trim's and tr_pd's delays at every corner.
     - open (tr_trim)
   * - P7
     - From 0 V the slave is 30 mV short of VDD when its zeroing starts.
     - minor
     - N1's rules keep every register above 0.4 VDD while its input switch is on.
     - ``unbuilt:case:slave_read_stop``
     - open (tr_trim)
   * - P8
     - The plan's SET_S width of about 93 ns did not follow from ``set_width``.
     - minor
     - ``set_width`` gives 90 ns with the slave's 0.6/0.25 and the zeroing 10 ns after SET_S rises (``stabiliser set_min_ns``).
     - ``tests/comparator.test`` (comparator-9.0, 9.1)
     - met
   * - P9
     - The trip bench held each register at (VDD/2)/Tref; locked, ss_hot_low's steeper slope left the master at -48.4 mV at 3 sigma.
     - serious
     - Lock bench; o1 a quiet net; levels at 6.12 %.
     - ``own_trip_mc_ss_hot_low`` on ``lock``
     - met: -27.0 mV
