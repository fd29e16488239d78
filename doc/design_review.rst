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
     - covered at the corners. Over mismatch the step misses (2.14 mV at 3 sigma) and is on the pending list
   * - R2
     - A slave M3 of 0.5/4 against four such units gives a current-ratio sigma of 1.6 to 1.8 %, so stored time fails in about a quarter of parts. CI sampled only the trip row.
     - serious
     - M3 units of W 1 um and L 8 um in one common-centroid row with dummies, and the slave trim (R3) for what remains. The sizing tool chooses the unit with the ratio sigma as a constraint and predicts 2.25 % at 3 sigma at tt, against 2.28 % in the regs bench Monte Carlo.
     - ``regs`` bench row ``own_ratio_mc`` (40 fixed-seed samples, 3 sigma within 5 %, half the trim range) and the trim-range rows ``own_trim_low_mc`` and ``own_trim_high_mc``. Stored time over mismatch comes with the tile bench and ``make mc``.
     - covered for tr_regs; tile open
   * - R3
     - Master and slave comparators do not cancel. Trip sigma is 7 to 14 mV with small inputs and kickback into 1 pF and 0.25 pF differs by about 0.5 ns.
     - serious
     - The slave trims itself against Tref through its own comparator while CAL_S is high. Comparator inputs are sized for a trip sigma of at most 3 mV.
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
     - tr_comp sizing and a tile Monte Carlo slope row.
     - open
   * - S4
     - Leakage of about 0.7 nA at 125 C on a 1 pF C_TRIM moves TRIM_S by 0.7 mV/us. With M3T at 10 % of the slave current and 4 to 5 per volt that is about 0.03 ns of stored time per us, so the error passes 1 ns after about 35 us of CAL_S low, while the tile bench ends about 11 us after CAL_S falls.
     - The port table must state the longest CAL_S-low time, C_TRIM droop must be budgeted for it at 125 C, and a bench must read stored time at the end of that hold.
     - tr_trim and a tile bench that holds CAL_S low for the stated time.
     - open
