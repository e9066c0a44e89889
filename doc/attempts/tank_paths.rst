Tank path attempts
==================

The drawn core's tank paths are budgeted by what each ohm costs at ``ss_hot``
with the kit's high-resistance extraction values: the switch's paths at most 5%
of g2 (2.87 ohm a side), and the other paths together at most 3% of the tank's
conductance. The costs and the budgets in ohm are given in the wiring page and
in ``tests/test_paths.py``. Sign-off extracts capacitance only, so every cut
array shows up in the testbenches as tank capacitance and nothing else.

Each attempt below gives the layout, its series resistance a side at the high
values as ``layout/core.py`` prints it, and the tank capacitance of the
extraction as C(P-N) + (C(P) + C(N)) / 4, the differential load that the coil
sees. The reference is the release before this work: 22.6 fF, with 9.96 fF
from TANKP to TANKN, and 428.2 mV of free-running swing at ``ss_hot`` in band 0
(``core`` testbench). Every figure comes from the capacitance-only extraction
of the drawn core with the other cells as schematics.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Layout
     - Resistance a side, high values (ohm)
     - Tank capacitance
     - Result at ss_hot
   * - 1
     - Stacked plates Metal1 to TopMetal2 over or beside every device, Metal2 on
       every strip, TopMetal1 under each tank line along its length
     - switch 1.1, bank 1.8, varactor 1.2, pair gate 2.5, drain 1.9, source 1.7
     - 74.5 fF (50.0 fF TANKP to TANKN)
     - not run: band 3 at ``tt`` fell from 21.43 to 19.45 GHz once the pair's
       buses were trimmed (48.0 fF), and band 0 at ``ss_hot`` no longer started
   * - 2
     - Plates 2 um tall on the switch and the bank only, one Metal3 bus a tank
       node across the pair, gates crossed locally between neighbouring units,
       landing stacks of 4 by 4 um
     - switch 2.2, bank 2.0, varactor 2.7, pair gate 6.5, drain 4.0, source 1.1
     - 37.5 fF (16.8 fF TANKP to TANKN)
     - band 0 swings 309 mV, and 315 mV with the coil re-centred to 408 pH
   * - 3 (kept)
     - The released topology, with 3 by 3 cut arrays wherever it had single
       cuts on a tank path, 0.8 um switch bars, 1 um bank tracks and a row of
       TopVia2 on each MIM's tab; coil re-centred to 432 pH
     - switch 12.2, bank 21.9, varactor 15.6, pair gate 24.2, drain 10.5, source 2.1
     - 24.8 fF (10.7 fF TANKP to TANKN)
     - band 0 swings 408.5 mV at 432 pH, and does not start with the table's high or typical values in the copy
   * - 4
     - Attempt 3 with full Via1 and Via2 arrays: each bank switch's bars 0.8 um wide and lifted through
       a 2.4 by 2 um pad of 24 cuts a level, each bank plate dropped again on its switch side, the pair's
       and varactors' gate and drain stubs 2 by 2, wider poly necks, two gate contacts a finger, Via3 and
       Via4 arrays of 30 and 25 TopVia1 on every landing, and the switch's bars lifted to Metal3 beside
       each tank line through 27 cuts a level
     - switch 5.3, bank 5.5, varactor 4.9, pair gate 8.5, drain 5.0, source 2.1 (8.3% of the tank's
       conductance)
     - 28.5 fF (12.2 fF TANKP to TANKN)
     - band 0 swings 572.7 mV without wiring; with the table's high values it has 273 mV at 12 ns and
       is still rising, and settles at 310.3 mV in 30 ns; with typical values it swings 419.7 mV
   * - 5
     - Attempt 4 with the pair's gate bar 0.8 um lower, nearer the drain bar
     - pair gate 1.9 lower than attempt 4 before its other gate changes
     - 1.3 fF more from TANKP to TANKN
     - not kept: the gate bar couples to the drain bar across every unit
   * - 6
     - Attempt 4 with nine TopVia2 cuts on every landing and the switch's pads merged with the
       varactor track's on both lines
     - 0.3 lower on the switch, drain, gate and varactor paths
     - 29.0 fF (12.4 fF TANKP to TANKN)
     - not kept: 296 mV at 12 ns against 273 mV, for 0.5 fF
   * - 7
     - Attempt 4 with the bias's 3 um unit fingers, as the reference for attempts 8 to 13
     - switch 5.3, bank 5.5, varactor 4.9, pair gate 8.5, drain 5.0, source 2.1
     - 28.5 fF (12.2 fF TANKP to TANKN)
     - 370.0 mV with the table's high values, settled in 30 ns
   * - 8 (kept)
     - A Metal2 strap 1.4 um wide under the pair's source bus, joined to it by a row of Via1 cuts
     - source 0.7
     - 28.5 fF (12.2 fF TANKP to TANKN)
     - 402.4 mV
   * - 9 (kept)
     - Each bank riser runs the switch's height, with 60 Via1 and 60 Via2 cuts on the TANKP side and
       72 on the TANKN side, and each plate drops through 48 Via3 and 48 Via4 cuts
     - bank 4.0
     - 28.6 fF (12.2 fF TANKP to TANKN)
     - 427.4 mV
   * - 10
     - Attempt 9 with each bank tab 2 um past the tank line, for four TopVia2 cuts instead of three
     - bank 3.8
     - 29.1 fF (12.2 fF TANKP to TANKN)
     - not kept: 426.1 mV and 40 MHz lower, against 427.4 mV
   * - 11 (kept)
     - Attempt 9 with both fingers' gate necks widened outward on every pair unit
     - pair gate 7.6
     - 29.3 fF (12.8 fF TANKP to TANKN)
     - 430.9 mV
   * - 12
     - Attempt 11 with 2 by 3 Via1 and Via2 arrays on the pair's gate stubs
     - pair gate 7.0
     - 30.1 fF (13.5 fF TANKP to TANKN)
     - not kept: 431.2 mV, inside the last 2 ns of settling, for 0.7 fF and 40 MHz
   * - 13 (kept)
     - Attempt 11 with the bank's plate tracks 2 um wide instead of 1 um
     - bank 3.7
     - 29.3 fF (12.8 fF TANKP to TANKN)
     - 434.0 mV
   * - 14 (kept)
     - Attempt 13 with each bank tab 0.09 um taller, for two rows of three TopVia2 cuts
     - bank 3.4
     - 29.4 fF (12.8 fF TANKP to TANKN)
     - 439.5 mV
   * - 15 (kept)
     - Attempt 14 with 80 Via3 and 80 Via4 cuts under each bank plate's drop
     - switch 5.3, bank 3.1, varactor 4.9, pair gate 7.6, drain 5.0, source 0.7
     - 29.4 fF (12.8 fF TANKP to TANKN)
     - 443.2 mV with the table's high values, settled in 30 ns

Adding the second attempt's extra capacitance piece by piece to the released
extraction (``core`` testbench at ``ss_hot``, band 0) shows where the swing
goes: 4.8 fF more between TANKP and TANKN gives 394.3 mV, 7.1 and 8.0 fF more
to ground give 401.2 mV, and 0.8 fF more from each tank node to each bank node
gives 409.8 mV. The swing falls about 1.7% per femtofarad of differential tank
capacitance there, while ``core_swing`` had 7% to spare and ``lock_range``
2%. Re-centring the coil restores the frequency but not the swing, because
the tank's parallel resistance at a given frequency and coil Q falls with the
capacitance.

Attempt 4 repairs the gross wiring and books every array's area in ``layout/core.py``, the bank's
for all three units. Against attempt 3 it takes 3.7 fF more of differential tank capacitance, and band 3
at ``ff_hot`` runs 0.32 GHz lower (21.22 to 20.90 GHz, ``core`` testbench, no wiring). The largest
remaining parts are the pair's poly necks (3.5 ohm), the switch's Metal1 bars (1.3 ohm), the Via1 to
Via4 arrays (0.7 to 0.8 ohm a level) and the few TopVia2 cuts on the landings and the bank tabs. The
wired swing still misses 400 mV, so every budget but the sources' stays missed.

Attempts 7 to 15 take the largest costs per ohm first, and each row's swing is
the wired ``core`` testbench at ``ss_hot``, band 0, with the table's high values
and a 30 ns run. The source strap and the bank's cuts and tracks cost almost no
tank capacitance, because the source bus and the bank's bottom plates are not
tank nodes. The pair's gate necks add 0.6 fF from TANKP to TANKN and still
gain 3.5 mV. Arrays that sit beside another swinging node lose more to
capacitance than they gain, such as wider gate stubs beside the drain stubs,
and a bank tab run past the line over the plate's drop. The wired swing now
meets 400 mV at band 0, but every path but the sources' still misses its
budget in ohm.

So the budgets cannot be met without first giving the core more swing at
``ss_hot``: the arrays that meet them add 15 to 50 fF, which the capacitance-only
rows cannot carry, and the kept layout misses every budget but the sources'.
Each missed budget is listed in ``signoff/pending`` with the kept figure, and
``tests/test_paths.py`` fails if a path gets worse than that figure.
