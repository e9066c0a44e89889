Tail headroom attempts
======================

At ``ss_hot`` the pair's gates sit at VDD, so the tail mirror sees only the
drain voltage that the pair leaves it, about 0.29 V on TAIL in band 0. The
mirror's units are widened on both sides at one length so that the tail comes
closer to its ratio there, and the drain cuts stay at 0.13 um and 160 um in
all for ``power_down``. The budget is the wired check's 400 mV of free-running
swing at ``ss_hot`` in band 0 (``benches/blocks/wires.py`` with the path
table's high values and ``--run core``).

Each attempt below gives the mirror, the free-running swing at ``ss_hot`` in
band 0 without wiring (``benches/core.py``), on the wired copy with the path
table's high values, and on a wired copy whose paths are each at their budget
in ``tests/test_paths.py`` (a copy of the path table with those values), and
the bias's own tail-current row. The wired copies take the bias from its
schematic in ``ip/``, since ``wires.py`` includes the schematics beside the
merged core. The unwired runs of attempts 4 and 5 are on the extracted bias,
those of attempts 1 and 2 on a copy of the schematic. The release before this
work gives 597.4 mV without wiring (extracted bias), 438.4 mV with every path
at its budget and no start on the table's values (1.39 mV peak in the last
ns).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Mirror
     - Swing, unwired / paths at budget / table's high values
     - Tail current row (``benches/blocks/tail.py``)
     - Result
   * - 1
     - 4 by 0.5 um units, 72 tail and 24 trim units, cuts of 120 and 40 um
     - 653.0 mV / 513.7 mV / no start (1.60 mV)
     - 5.454 mA at ``ff_hot`` against 5.5 mA, band 3 4.156 mA against 4.1 mA
       (schematic)
     - Missed the band-3 bound. Wider units come closer to their full ratio at
       ``ff_hot``, where the tail's drain sits well above the diode's.
   * - 2
     - 6 by 0.5 um units, otherwise as attempt 1
     - 671.0 mV / 537.0 mV / no start (1.69 mV)
     - 5.617 mA and band 3 4.288 mA at ``ff_hot`` (schematic)
     - Missed both upper bounds.
   * - 3
     - 5 by 0.6 um units, otherwise as attempt 1
     - not run
     - 5.483 mA and band 3 4.175 mA at ``ff_hot`` (schematic)
     - A longer unit does not take the excess away at ``ff_hot``, so it is
       not channel-length modulation alone.
   * - 4
     - 4 by 0.5 um units, 70 tail and 26 trim units, so that band 3 keeps 35x
     - 646.3 mV / 505.5 mV / no start (1.60 mV)
     - 3.818 to 5.454 mA, band 3 2.832 to 4.042 mA (extracted, sign-off run)
     - Met the row, with 46 uA to the 5.5 mA bound, but ``power_down`` rose to
       1.968 uA against 2 uA and band 3 lost its 36x ratio.
   * - 5 (kept)
     - 3 by 0.5 um units, 72 tail and 24 trim units, cuts of 120 and 40 um
     - 631.9 mV / 486.2 mV / no start (1.52 mV)
     - 3.816 to 5.358 mA, band 3 2.904 to 4.078 mA (extracted, sign-off run)
     - Met the row and ``power_down`` (1.906 uA), but the wired check still
       does not start.

None of the mirrors gives the tail its ratio near 0.19 V. On the kept
extraction the tail gives 3.24 mA at 0.19 V against 4.10 mA at 0.6 V (a DC
sweep of TAIL at ``ss_hot``, 90 uA into IBIAS), while the first release gave
2.99 mA against 4.01 mA. A tail saturated at 0.19 V behind a 55 mV cut would
need weak inversion and many times the gate area, and attempts 1 and 2 show
that width already costs the row's upper bounds at ``ff_hot``.
More tail current then moves the pair only a few millivolts, since TAIL fell
from 0.296 to 0.292 V on the kept extraction for 3.7% more current.

So the bias alone cannot start the wired core at ``ss_hot``. The kept mirror
gains 34.5 mV without wiring and 47.8 mV with every path at its budget. The
wired check needs the path budgets met first (``doc/attempts/tank_paths.rst``).
