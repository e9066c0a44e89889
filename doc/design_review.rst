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
   "R8", "With no input the switch conducts at every tank trough, and a plain 2f figure counts that in-phase self-conduction as injection, so the model promises 1.33 GHz where 0.8 GHz locks. Found by the second review (g2 counts the switch's self-conduction).", "high", "g2 counts only the quadrature current that the input's phase controls. The self-conduction goes into the mean conductance and the tank-loss budget.", "a g2 test on a synthetic switch current, the g2 block run at ss_cold and ff_hot with and without input, model_agreement", "Open. The g2 measurement and the model are not built."
   "R9", "Taking the largest quadrature current over input phase also counts the current through the switch's own drain and overlap capacitance, the same at every phase, and a 6 um switch that reads 1.25 mS pulls with 0.71 mS.", "high", "g2 is the largest less the smallest quadrature current over at least 16 input phases, divided by the differential amplitude.", "the synthetic-current test with in-phase and capacitive parts added, model_agreement", "Open. The g2 measurement and the model are not built."
   "R10", "Measuring g2 at the free-running swing ignores that the switch's mean conductance lowers the locked swing to 0.64 to 0.7 of it at ss_cold, and g2 then reads about 1.5 times high.", "high", "The tank is held at the swing of a locked transient at the same setting.", "model_agreement at ss_cold, the g2 block run printing the swing it used", "Open. The g2 measurement and the model are not built."
   "R11", "An off bank node biased at the full band bit, with the switch's gate-drain held within 1.6 V, leaves only 0.28 V at 1.32 V for the coupled swing, and a MIM that small cannot give the bank's span.", "medium", "The off level is one body-affected NMOS drop below the band bit (about 1.17 V at 1.32 V).", "oxide_stress on every ``lock`` run, the cold high-supply crossing", "Built as a follower in the tuning cell (see R1)."
   "R12", "The bulk-voltage exception left out source-bulk, though the switch's source sits on the tank at 1.87 V to bulk, and named inversion as the only reason where some of these gates are depleted.", "low", "The exception is stated by node (every terminal on TANKP, TANKN or GATE), covers source-bulk, and gives inversion or depletion as the reason.", "the bulk voltages printed by ``lock``, the datasheet's exception", "``lock`` reports the largest terminal-to-bulk voltage (bulk_v) beside stress_v. The datasheet's statement of the exception is not yet written."
