Design review
=============

Sneld's plan (the Sneld architecture) was reviewed as the specification asks
(the specification, Design review). Reviewers who had only the requirements
and the plan worked concrete cases through it by hand, recomputed its budgets
and reported only the faults that they could show with a failing case. Faults
R1 to R7 were fixed in the plan before any circuit work began, and no
requirement was eased. A second review, by reading alone, found R8, and a
reading of the resulting changes found R9 to R12, which were fixed in the plan
the same way.

The table gives each fault, its fix and the test or run that covers it, with
its status in this project. The budgets and definitions that the fixes refer to
are in the Sneld architecture (Blocks, Tuning budget, Device stress and CPU
budget).

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by", "Status"
   :widths: 4, 30, 6, 26, 16, 18

   "R1", "With every floating bank node held at VDD through rppd and pulled low through its closed switch, band 0 at ff_hot draws VDD/R through each switch (about 290 uA, in power-down too). Without the pull-down the bank adds no capacitance.", "high", "Each floating node is held low when its switch is on and at an off level below its band bit when it is off, and no state has a DC path.", "``sleep`` at band 0 and band 3 (power_down), ``lock`` at the band-0 points (lock_band)", "Fixed in the tuning cell with the follower off level. The sleep testbench draws 0.955 uA at band 0 and 0.925 uA at band 3 at ff_hot (schematic), and the band-0 lock points lock at tt."
   "R2", "The varactor's gate rides on the tank, about 0.45 V above VDD, while its channel sits at VTUNE. A low VTUNE puts 1.73 V across its oxide at ff_hot and near 2 V at -40 C and 1.32 V, and the off bank switch sees about 1.69 V gate-drain.", "high", "``make tune`` records no VTUNE below the stress floor (peak tank voltage less 1.6 V, plus 20 mV). The bank's off level bounds the switch. ``lock`` prints stress_v and a project row holds it at 1.6 V. The crossing at -40 C and 1.32 V is added.", "oxide_stress on every ``lock`` run, the cold high-supply crossing", "No lock setting at tt lies below the floor. The oxide_stress row holds stress_v at 38.5 and 43.5 GHz (1.225 and 1.427 V at tt, schematic). The cold high-supply crossing has not run."
   "R3", "A transient aborted at 11 ns still leaves a consistent raw file, and the detector would judge its last 100 cycles as a valid 15 ns run.", "medium", "The detector fails a run that ends more than one time step before its stop, and the bench fails on an aborted run or a timestep error in the log.", "a detector test with a raw file that ends at 11 ns", "Done (``tests/test_lock.py``)."
   "R4", "An EMF set from an ``.ac`` run with the switch off leaves the gate 6 to 8% short of 400 mV once the switch conducts and the tank kicks back, and every ff_hot lock run fails the 5% gate check.", "medium", "The input cmim is about 15 times the switch's inverted gate. The EMF is recorded for each frequency from a locked transient, and gate_mv is the Fourier component at the input frequency over the judged window.", "the 5% gate check on every ``lock`` run", "Done at tt. ``make tune`` records the EMF from locked 8 ns transients, and ``lock`` exits non-zero beyond 5%. The 864 fF input cmim is about 10 times the 60 um switch's gate, but the 50 ohm source against that gate leaves only 0.6 to 0.7 of the EMF at the gate, below the plan's 0.93. The recorded EMF makes up for it, so the gate check holds."
   "R5", "A crossing run with another corner's settings starts 0.4 GHz away from its target, and a working circuit reads as unlocked.", "medium", "``make tune`` writes a file for every corner and crossing, and a corner without a file is a plain error.", "each crossing at its own setting, a test of the missing-file error", "Done. ``tests/test_setting.py`` checks that a corner with no file fails with a plain message. Only tt has a file so far."
   "R6", "At 2 CPU minutes a run and six bisection steps an edge, CI needs about 420 CPU minutes, 52 minutes on 8 cores.", "medium", "Each lock edge is bracketed at the model's prediction plus and minus 0.2 GHz (three steps), a 15 ns run must stay within 1.5 CPU minutes at ff_hot, faults aim at the shortest row and fewer channel and mismatch runs are held. This totals about 150 run-equivalents.", "the CPU time of one run and the CI wall time, both in the README", "A 15 ns lock run at 43.5 GHz took 71.6 CPU seconds at tt and 62.8 s at ff_hot (schematic), against the 90 s ceiling. The README records them and ``.ci/run`` prints its wall time."
   "R7", "A switch strong enough for the lock range loads the tank until, at ss_hot, 21.75 GHz and a 90 uA reference, the swing falls to 0.23 V a side and the mixer gates see about 297 mV.", "medium", "The switch is budgeted by g2 of at least 1.25 mS at ss_cold, its mean conductance joins the tank-loss budget, the swing must stay at least 0.28 V a side at ss_hot, and the buffer and tail get 4.5 mA and 4 mA.", "output_swing at ss_hot, lock_range at ss_cold", "At tt the locked tank swing is 0.99 to 1.24 V differential peak and the mixer gates see 736 to 750 mV (schematic). output_swing at ss_hot and lock_range at ss_cold have not run, because those corners have no settings yet."
   "R8", "With no input the switch conducts at every tank trough, and a plain 2f figure counts that in-phase self-conduction as injection, so the model promises 1.33 GHz where 0.8 GHz locks. Found by the second review (g2 counts the switch's self-conduction).", "high", "g2 counts only the quadrature current that the input's phase controls. The self-conduction goes into the mean conductance and the tank-loss budget.", "a g2 test on a synthetic switch current, the g2 block run at ss_cold and ff_hot with and without input, model_agreement", "Done. ``sneld.model.g2`` returns 1.25 mS within 1% from a synthetic current with 0.8 mS of self-conduction and 20 fF added (``tests/test_model.py``). The lock-range testbench holds the tank with the input at 16 phases and at rest at every corner, and reads g2 of 2.73 mS at ss_cold and 2.96 mS at ff_hot. Adler's equation with that g2 still gave 3.2 times the range at ss_cold, because the input moves the swing as well as the phase, so the model balances the swing at each phase. model_agreement is met at every corner, worst 11.84% at tt (sneld sign-off)."
   "R9", "Taking the largest quadrature current over input phase also counts the current through the switch's own drain and overlap capacitance, the same at every phase, and a 6 um switch that reads 1.25 mS pulls with 0.71 mS.", "high", "g2 is the largest less the smallest quadrature current over at least 16 input phases, divided by the differential amplitude.", "the synthetic-current test with in-phase and capacitive parts added, model_agreement", "Done. g2 is the largest less the smallest quadrature current over 16 evenly spaced phases, and the model refuses fewer or uneven phases. The synthetic test adds 20 fF of the switch's own capacitance, which drops out."
   "R10", "Measuring g2 at the free-running swing ignores that the switch's mean conductance lowers the locked swing to 0.64 to 0.7 of it at ss_cold, and g2 then reads about 1.5 times high.", "high", "The tank is held at the swing of a locked transient at the same setting.", "model_agreement at ss_cold, the g2 block run printing the swing it used", "Done. The tank is held at the swing of a locked transient at twice the measured free-running frequency, printed as locked_swing_mv: 1297 mV at ss_cold against 1194 mV free-running. At the setting nearest 20.5 GHz the input raises the swing rather than lowering it as the plan expected, and at the lock edges the swing falls to about 0.7 of the locked one, which the balanced model follows. model_agreement at ss_cold is 11.70%."
   "R11", "An off bank node biased at the full band bit, with the switch's gate-drain held within 1.6 V, leaves only 0.28 V at 1.32 V for the coupled swing, and a MIM that small cannot give the bank's span.", "medium", "The off level is one body-affected NMOS drop below the band bit (about 1.17 V at 1.32 V).", "oxide_stress on every ``lock`` run, the cold high-supply crossing", "Built as a follower in the tuning cell (see R1)."
   "R12", "The bulk-voltage exception left out source-bulk, though the switch's source sits on the tank at 1.87 V to bulk, and named inversion as the only reason where some of these gates are depleted.", "low", "The exception is stated by node (every terminal on TANKP, TANKN or GATE), covers source-bulk, and gives inversion or depletion as the reason.", "the bulk voltages printed by ``lock``, the datasheet's exception", "``lock`` reports the largest terminal-to-bulk voltage (bulk_v) beside stress_v. The datasheet (Device stress) states the exception by node, with inversion or depletion as the reason."

Review of the first whole circuit
---------------------------------

The first whole circuit, every block as first-cut transistors and locked at
tt, was reviewed the same way: its netlists and waveforms were read, and its
tuning, lock, wake-up and free-running runs were repeated at ss_cold, ss_hot,
ff_hot and the cold high-supply crossings on the schematic. R13 to R19 came
from that review and R20 to R22 from a reading of their fixes. The status
column gives the runs of this revision, with the drawn core's extraction in
every macro testbench (``signoff run signoff/sneld.toml``, the ``core``
testbench under ``signoff run signoff/core.toml``, and ``make crossings``).

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by", "Status"
   :widths: 4, 30, 6, 26, 16, 18

   "R13", "At ss_hot, band 0 and VTUNE 0.4 V the free-running tank settled at 323 mV after 8 ns, and ``make tune`` read its frequency from the unsettled ring after 4 ns.", "high", "The core's own row holds the free-running swing at 400 mV or more at band 0 and band 3, VTUNE at VDD/2, at every corner, with the margin taken from less loss. ``make tune`` counts a point only once its swing has settled.", "core_swing, wake_up and output_swing at ss_hot, a test of an unsettled point", "The varactor gates are 0.15 um long, the bank switches 36 um wide and the buffer's load on the tank is halved, with the tail unchanged. ``make tune`` runs 12 ns and refuses a point whose last 1 ns differs from the one before by more than 2% (``tests/test_free.py``). See the README for core_swing at every corner."
   "R14", "At -40 C and 1.32 V and 43.5 GHz, stress_v reached 1.637 V on the varactor (slow) and 1.616 V on an off bank switch (fast).", "high", "Each crossing has its own settings file and stress floor, and the off bank switch must hold 1.6 V at the fast cold high-supply crossing.", "the crossing runs", "Run with ``make crossings``, recorded in the crossings page. The varactor and the bank now stay under 1.6 V there, but the pair's drain-source voltage reaches 1.601 V (slow) and 1.635 V (fast), which is listed as pending with three more misses of the tuning span at the crossings."
   "R15", "The supply current swung from -6 to +27 mA at 2f with no decoupling in the macro, behind an ideal source in every testbench.", "medium", "``sneld_decap`` of at least 2 pF, every whole-circuit testbench fed through 0.5 ohm and 100 pH, and the 2f ripple printed.", "supply_ripple on every ``lock`` run", "``sneld_decap`` holds 2.8 pF of cap_cmim. The project's supply_ripple row (at most 50 mV) is met at every corner, worst 21.6 mV at tt and 43.5 GHz."
   "R16", "VTUNE carried 0.80 to 0.97 V of 2f ripple at ff_hot and 43.5 GHz behind a 150 fF decap.", "medium", "About 2 pF of decoupling on VTUNE inside the tuning cell.", "vtune_ripple on every ``lock`` run", "The tuning cell holds 2.0 pF. The project's vtune_ripple row (at most 30 mV peak to peak) is met at every corner, worst 10.3 mV at tt and 43.5 GHz."
   "R17", "While EN was low the buffer-bias mirror still ran from IBIAS, about 0.19 mA from VDD at ff_hot.", "medium", "EN also cuts the mirror, ``sleep`` prints the current with IBIAS present, and wake_up must still be met.", "``sleep`` (idd_bias_on_ua), wake_up at every corner", "EN opens the mirror's input branch and lifts its gate line. The sleep testbench gives 0.869 uA with IBIAS present at ff_hot, and wake_up is met at every corner, worst 7.31 ns at ss_hot and 38.88 GHz."
   "R18", "``.ci/run`` installed with pip into the first Python on PATH, which a distribution's Python refuses.", "low", "CI makes its own virtual environment under ``build/``.", "``.ci/run`` in a clean clone", "Done. ``.ci/run`` makes ``build/venv`` and puts it first on PATH."
   "R19", "``lockrange`` fell back to a stale EMF for a corner with no lock rows.", "low", "Such a corner is a plain error.", "a test of the setting look-up", "Done. ``sneld.setting.nearest`` raises a plain error (``tests/test_setting.py``), and ``make tune`` reads its vectors through the testbench's reader."
   "R20", "Raising the tail to meet R13 would push stress_v past 1.6 V at ff_hot and the cold high-supply crossings.", "high", "The margin comes from less loss or better gm efficiency, with the tail bounded by stress_v.", "core_swing, oxide_stress at every corner, the crossings", "The tail is unchanged at 4 mA. oxide_stress is met at every corner, worst 1.506 V at ss_cold and 43.5 GHz. The cold high-supply crossings miss on the pair, see R14."
   "R21", "1.2 pF on VTUNE still left 21 to 28 mV of ripple at ff_hot.", "low", "About 2 pF, at most 30 mV peak to peak.", "vtune_ripple on every ``lock`` run", "See R16."
   "R22", "The sleep copy with IBIAS present took its reference from the measured supply, so it read the reference current whether or not the mirror was cut.", "low", "That copy's reference comes from a source of its own.", "``sleep`` (idd_bias_on_ua)", "Done in ``benches/sleep.sp``."

Review of the drawn release
---------------------------

The release with the drawn core was read as netlists, layout script and
waveforms, and the case behind R23 was rerun with the kit's cut resistances put
into a copy of the extraction. R27 came from a reading of its fix. R24 to R26
and R28 belong to the bias and the swing control, which this revision builds.
R29 belongs to the drawn macro, which is assembled but not yet simulated whole
by the macro's rows, and R30 to the quadrature mode, which is not started.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by", "Status"
   :widths: 4, 30, 6, 26, 16, 18

   "R23", "Every tank path reached the tank lines through single minimum cuts, about 39 ohm a side on the switch at typical values, and with those resistances ``ss_hot`` at 38.5 GHz did not oscillate. The capacitance-only extraction showed none of it.", "high", "Cut arrays on every tank path, each path's resistance computed by the layout script from its own cuts and squares and held by a test.", "``layout/core.py``'s table and ``tests/test_paths.py``; the ``core`` testbench at ``ss_hot`` on the wired copy of the extraction (``benches/blocks/wires.py``)", "Open. Each single cut on a tank path is now a 3 by 3 array, and the table gives 12.2 ohm a side on the switch at the high values (88 ohm before). With the table's high values, and with its typical ones, band 0 at ``ss_hot`` still does not start (``core`` testbench on the wired copy). The bank's and the pair's gate paths alone each stop it, and each other path alone takes the swing from 408.5 mV to 361 to 371 mV. Arrays that meet the budgets add 15 to 50 fF of tank capacitance, which the capacitance-only rows cannot carry (tank path attempts), so the budgets stay pending until the core has more swing at ``ss_hot``."
   "R24", "``ss_cold``'s 38.5 GHz setting run at ``ss_hot`` centred 0.62 GHz below the input against a half lock range of 0.51 GHz, and the output drifted 551 degrees.", "high", "Project row ``lock_drift``: at ``ss_hot`` each of 38.5 GHz, 43.5 GHz and the four channels with ``ss_cold``'s band and VTUNE, and the other way round, each with its own corner's EMF. The lock testbench takes the settings corner as a parameter.", "``lock_drift`` (sneld sign-off), ``python3 -m sneld.drift``", "Fixed by the 48 times tail. Every setting's offset at the other temperature is now within 0.24 GHz of input, band 0's at 38.5 GHz -0.085 GHz (``make tune`` files). A ``signoff sim`` run of ``lock_drift`` at ``ss_hot`` and 38.5 GHz with ``ss_cold``'s setting drifted 0.149 degrees. The whole row is judged in the CI run."
   "R25", "The 1.5/0.13 um diode and 0.75/0.13 um copy gave 5.7% and 8.1% current sigma, and IBIAS 5.7% low at ``ss_hot`` dropped the mixer gates to 291 mV at 38.5 GHz. No row ran mismatch at ``ss_hot``.", "high", "Diode, tail and copy in 2 by 0.5 um unit fingers in one common-centroid row with dummies, the PMOS mirror at 0.5 um, the buffer diode 9 um at the buffer's length. Project rows hold ``output_swing`` at 38.5 GHz and ``core_swing`` in band 0 under 6 fixed-seed samples at ``ss_hot``.", "``output_swing_mismatch`` (sneld sign-off), ``core_swing_mismatch`` (core sign-off), ``benches/blocks/mismatch.py``", "Fixed. The bias alone gives 1.45% sigma on the tail and 3.06% on the buffer current (``benches/blocks/mismatch.py``, 40 seeds, schematics, 108 and 36 um drain switches). The mismatch rows gave 414.6 to 426.1 mV at the mixer gates and 570.6 to 603.5 mV on the tank (sign-off runs with the first drain switches)."
   "R26", "A matched tail mirror puts picofarads on the tail's gate line, and recharging it from IBIAS after EN would take 10 to 25 ns at ``ss_hot``.", "high", "The gate line stays on the reference diode while asleep, and EN cuts the tail at its drain. A cut at the source was tried first and kicked the gate line 0.2 V down (design failures).", "``wake_up`` at every corner, ``power_down``, ``signoff/bias.toml``", "Fixed. ``wake_up`` fell from 7.25 ns to 3.92 ns at worst (sign-off run with the first drain switches). The narrower switches meet ``power_down`` with 1.71 uA at ``ff_hot`` (``signoff sim``)."
   "R27", "A 1 ohm budget a side cannot be met, the arrays add tank capacitance where band 3's top at ``ff_hot`` has about 2 fF to spare, and the switch is the path where resistance matters.", "high", "Each path budgeted by its cost at ``ss_hot`` with the high values: the switch at most 5% of g2, the others together at most 3% of the tank's conductance. The added capacitance kept within the span, the coil re-centred once.", "``tests/test_paths.py`` (budgets with their derivation), the wiring page (costs per ohm), ``lock_band`` at the band ends", "Budgets derived: switch 2.87 ohm, bank 1.6, varactor 3.0, pair gate 3.0, drain 3.0, source 5.0 ohm a side. Only the sources meet theirs, and the missed ones are listed in ``signoff/pending`` with their figures. The kept arrays add 2.2 fF of differential tank capacitance (extraction), and the coil is re-centred from 435 to 432 pH."
   "R28", "Band 0's lock range at ``ss_hot`` would stay below twice its 0.62 GHz offset even with band 2 at 1.3 GHz, and the offset changes sign between bands.", "high", "``lock_drift`` budgeted per band against the band's own half range at ``ss_hot``, band 0's range measured at its 38.5 GHz setting, and the datasheet gives each setting's offset by band.", "``lock_drift``; ``python3 benches/lockrange.py --corner ss_hot --at 38.5e9``; the datasheet's drift tables", "Fixed. Band 0's range at the 38.5 GHz setting is 0.80 GHz (38.17 to 38.97 GHz, model 1.00 GHz), a half range of 0.40 GHz against offsets of -0.209 to -0.085 GHz. Band 2's range is 1.20 GHz (``lock_range``)."
   "R29", "With each block extracted on its own, no run holds the tank lines between the core and the buffer or the coil's leads, and the settings are recorded without them. Band 3 at ``ff_hot`` tolerates about 2 fF or 7 pH.", "high", "``signoff/sneld.toml`` lists the drawn part of the macro as its one leaf, extracted whole with merged fingers, the settings are recorded on that netlist, the coil model takes its leads, and the macro configuration's row runs at the band ends.", "``signoff/macro.toml`` (the drawn part's DRC, LVS, extraction and LEF, and its band-end rows on the whole extraction); one-off free-running runs of the lock testbench on the whole extraction (design failures, drawn part of the macro)", "Open. Every cell is drawn and ``layout/sneld.py`` assembles them, clean in DRC and LVS. The macro's rows run on the extracted core, bias, input network and decap with the buffer's schematic, and the settings are recorded on that netlist. On the whole extraction band 3 at ``ff_hot`` reaches only 21.371 GHz, against 21.75 GHz, and band 0 at ``ss_hot`` swings 14% less (481 against 561 mV, 10 points of it from the drawn buffer and the rest mostly from the tank's coupling to the TAIL and GATE feeds). On the branch ``whole-extraction`` the coil is re-centred to 416 pH with its leads and the settings are recorded on the whole extraction. Its sign-off run (be2a1af) meets 13 of the 15 rows at every corner there, with ``output_swing`` at 315.2 mV, but the lock-range testbench stops at ``tt`` and ``ss_cold`` on its gate check at the low edge (5.3% and 8.2% off 400 mV), so the tree keeps the separate cells and the band-end row at ``ss_hot`` stays pending."
   "R30", "For the quadrature mode, two locked cores whose free-running frequencies differ by df sit df/(fL cos theta) apart in phase. At ``ss_hot`` 2 degrees allows about 9 MHz, while bank and varactor mismatch alone is about 4 MHz sigma and two coils 0.1% apart add 10 MHz. A coupling that dominates detunes the cores by about m/2Q, beyond the span's spare.", "medium", "Topologies are compared on paper with these budgets, the phase-error row runs under mismatch at ``ss_hot`` at the band ends, and each topology has a power budget.", "the quadrature mode's rows (not built yet)", "Open. The quadrature mode is not started."

Review of start-up with wiring
------------------------------

The release with every row met on capacitance-only extractions was rerun with
the layout script's own path resistances put into a copy of the extraction,
which found R31. R32 to R34 came from a reading of the fixes against the
netlists and single-device sweeps, and R37 from a run of the kit's antenna
rules on the drawn part. R35 and R36 belong to the amplitude loop, which is
not built yet.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by", "Status"
   :widths: 4, 30, 6, 26, 16, 18

   "R31", "With the path table at typical values in a copy of the extraction, band 0 at ``ss_hot`` did not start (5.1 mV after 12 ns), band 1 settled at 358 mV, and the lock testbench gave 77 mV at the mixer gates at 38.5 GHz. Sign-off extracts capacitance only, so every row was met.", "high", "Rows on the wired copy with the table's high values at every corner, in CI, and the start-up ratio printed for every band and corner with a goal of 1.5.", "``core_swing_wired`` and ``startup_ratio`` (core sign-off), ``output_swing_wired`` (sneld sign-off), ``tests/test_wires.py``, ``tests/test_startup.py``", "Met at every corner on the core sign-off (run on be7c26b's core and 35c6216's settings): ``core_swing_wired`` 445.7 mV at worst (``ss_hot``, band 0, 20 ns), ``startup_ratio`` 1.116 at worst (``ss_hot``, band 0). The 1.5 goal is pending. ``output_swing_wired`` is judged in the sneld sign-off."
   "R32", "More current cannot give the plan's ratio: within the 5.5 mA tail bound a 24 um pair reaches about 1.36 before wiring, and width at that current costs about 9 fF.", "high", "The pair is kept at 24 um, the diode and tail are widened together, and the rest of the ratio comes from less wiring loss and span freed in the buffer.", "``startup_ratio``; ``core_swing_wired``; ``signoff/bias.toml``", "Done. The pair stays at 24 um. The bias units are 3 by 0.5 um, so the tail comes closer to its ratio at ``ss_hot``. Wider units broke the band-3 bound at ``ff_hot`` (headroom attempts). The start-up ratio at ``ss_hot`` rose from 0.857 to 1.116 on the wired copy with the repairs."
   "R33", "The named wiring repairs alone leave about 21% of the loss in wiring, since the Via3 to TopVia2 stack is 6 ohm on every path, and their arrays take span.", "high", "Full arrays on the bank risers and plate drops, strapped pair gates and source bus, large landing arrays on every path, and the buffer's tank load cut from 26.1 to 17.5 fF a node. ``make tune`` may record a band end up to a third of the corner's half lock range off its target, with its offset.", "``tests/test_paths.py``; ``core_swing_wired``; the lock rows at the band ends", "Partly fixed. High-value path resistance a side: switch 5.27, bank 3.05, varactor 4.87, pair gate 7.59, pair drain 5.00, pair source 0.70 ohm (5.62% of the tank's conductance against 3%), pending with fifteen attempts. The arrays add 4.6 fF, and the buffer frees 4.3 fF. ``make tune`` records band ends up to 110 MHz off target at ``tt``."
   "R34", "An enable moved out of the tail's series path leaks about 7 uA at ``ff_hot``.", "high", "The drain cut stays in series at 0.13 um, 144 um in all.", "``power_down``; the tail current row of ``signoff/bias.toml``", "Met. The cuts are 144 um, and ``power_down`` gave 1.941 uA at ``ff_hot`` (``signoff sim``), with the tank-driven buffer's sleeping tail taking about 0.4 uA."
   "R37", "The drawn part of the macro failed the kit's antenna rules at four 1 um gates of the bias's band logic on the B1 and B0 feeds.", "medium", "Each gate-only net that reaches a port (EN, B1, B0) has the kit's antenna diode beside its first gate in the bias. IBIAS, VTUNE and INP reach a diffusion or no gate.", "``make antenna`` (``layout/antenna.py``), run by ``make test`` in CI", "Fixed. Every drawn cell and the drawn part are clean in the kit's antenna deck."

Review of the documents
-----------------------

The README, the datasheet and the crossing page were read against runs of the
whole drawn part, which found R38.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by", "Status"
   :widths: 4, 30, 6, 26, 16, 18

   "R38", "Documents claimed every macro row met and omitted that IBIAS must flow before EN, while the whole drawn part misses at ``ss_hot``.", "medium", "Name each miss and the IBIAS rule.", "``signoff/pending``", "Done in the documents."

Review of the wide-line spacing
-------------------------------

The drawn cells and the drawn part were checked against the kit's wide-line
spacing rules, which the sign-off run's DRC did not report, and this found R39.

.. csv-table::
   :header: "ID", "Failing case", "Severity", "Fix", "Covered by", "Status"
   :widths: 4, 30, 6, 26, 16, 18

   "R39", "The core broke M1.e at its three bank switches, the decap TM2.bR between its VDD rail and VSS strips, and the drawn part both of these and M5.e beside the TANKP switch landing.", "medium", "The bank risers keep 0.25 um from the strips, the landing's upper levels sit 1.25 um toward the switch, and the decap's VDD rail is inset 3.8 um.", "``make spacing`` (``layout/spacing.py``), run by ``make test`` in CI", "Fixed. Every drawn cell and the drawn part are clean in the eleven wide-line rules."
