Wiring resistance
=================

Sign-off extracts the drawn core with capacitance only, so every contact, via
and track resistance of the layout is missing from the testbenches. The wired
copy is that extraction (fingers merged) with a plain series resistor put on
each current path of the core, one per side. You can use it to price each ohm
of wiring before the cut arrays are drawn, and later to run the testbenches
with the resistance that the layout script reports for each path.

Paths
-----

Each path has one resistance per side, in series on the TANKP side and again
on the TANKN side. Devices are found by model, terminals and nets, because
instance names change with every extraction. A path whose devices are missing,
or found more often than the table below allows, stops the script with an
error.

.. list-table::
   :header-rows: 1

   * - Path
     - Devices found
     - Resistor in series with
     - Resistors
   * - ``switch``
     - the one NMOS with its gate on GATE and its diffusions on TANKP and TANKN
     - its drain and its source
     - ``Rswitch_tankp``, ``Rswitch_tankn``
   * - ``pair_drain``
     - the two NMOS with one diffusion on TAIL, the other on one tank net and the gate on the other
     - the diffusion on the tank net
     - ``Rpairdrain_tankp``, ``Rpairdrain_tankn``
   * - ``pair_gate``
     - as ``pair_drain``
     - the gate
     - ``Rpairgate_tankp``, ``Rpairgate_tankn``
   * - ``pair_source``
     - as ``pair_drain``
     - the diffusion on TAIL
     - ``Rpairsource_tankp``, ``Rpairsource_tankn``
   * - ``bank``
     - the three NMOS whose diffusions each meet a unit MIM, one to TANKP and one to TANKN
     - each diffusion, between the switch and its MIM
     - ``Rbank0_tankp`` to ``Rbank2_tankn``
   * - ``varactor``
     - one NMOS group a side with its gate on the tank net and both diffusions on VTUNE
     - the gate
     - ``Rvaractor_tankp``, ``Rvaractor_tankn``

The suffix of a pair resistor names the tank net on that device's drain, so
``Rpairgate_tankp`` runs from TANKN to the gate of the device whose drain is
on TANKP. The bank units are numbered in the order of their TANKN-side net
names. Each resistor ends on a new node named ``wire_`` followed by the
resistor's name without its leading R. The MIM, the bias resistor and the
extracted capacitance of a bank unit stay on the unit's own net, outside the
resistor.

Wiring in sign-off
------------------

The core, lock and start-up testbenches take ``--wiring typ`` or ``--wiring
high``. The testbench then copies the netlist that sign-off gives it into its
run folder, puts the path table's resistors into the copy's ``sneld_core``
(every other cell stays as it was given), and simulates the copy. The code
lives in ``sneld/wires.py``. ``layout/core.py`` stamps the table with a hash of
the GDS that it booked, so a table that is missing, or that was written for
another layout, stops the run with an error instead of giving a figure. The
extraction that sign-off makes stays capacitance-only.

Three project rows run on the wired copy with the high values at every
corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Configuration
     - Testbench
     - Limit
   * - ``core_swing_wired``
     - ``signoff/core.toml``
     - ``core_wired`` (``benches/core.py --wiring high``), bands 0 and 3
     - at least 400 mV
   * - ``startup_ratio``
     - ``signoff/core.toml``
     - ``startup`` (``benches/startup.py --wiring high``), bands 0 to 3
     - at least 1, goal 1.5
   * - ``output_swing_wired``
     - ``signoff/sneld.toml``
     - ``lock_wired`` (``benches/lock.py --wiring high``), 38.5 and 43.5 GHz
     - at least 300 mV at the mixer gates

Start-up ratio
--------------

The start-up testbench (``benches/startup.sp``) holds the macro at its
operating point with VTUNE at VDD/2, drives one ampere of AC current into
TANKP and out of TANKN, and sweeps 15 to 26 GHz twice. The second sweep opens
the pair's source resistors of the wired copy, so the pair carries no current
and every other block stays where it was. The ratio is the pair's negative
conductance over the loss with the pair off, both read at the frequency where
the running tank's susceptance crosses zero (``sneld/startup.py``). A ratio
below 1 means that the core cannot start from noise. A ratio of 1.5 is the
goal, because the wiring and the coil's loss rise with temperature and the
swing settles where the large-signal conductance has fallen to the loss.

Making the copy by hand
-----------------------

``make layout`` writes each path's resistance per side, typical and high, to
``build/layout/sneld_core_paths.json`` and prints it. Run ``make extract``
first, then write the copy from either column:

.. code-block:: sh

   python3 benches/blocks/wires.py --paths build/layout/sneld_core_paths.json \
       --values high --out build/wires/sneld_core_wired.spice

``--only PATH`` wires one path (repeat it for several), and ``--ohms X`` puts
X ohm per side on the chosen paths in place of the table, which is then not
read. ``--bare`` writes the copy with no resistor at all. The table's
capacitance columns are not used, because the extraction already holds the
wiring's capacitance.

Running a testbench on it
-------------------------

``--run tank`` runs the tank deck (``benches/tank.sp``, pair and buffer off) on
the copy at ``--tank-band`` and ``--tank-vtune`` and prints the tank's
conductance, capacitance and resonance. ``--run core``, ``--run lock`` or
``--run lockrange`` writes the copy into
the run folder, then the corner's model lines and a netlist that includes the
copy and the schematics of the input, bias, buffer and decoupling cells. It
points ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` at them and starts the
testbench unchanged. Arguments that the script does not know are passed on:

.. code-block:: sh

   python3 benches/blocks/wires.py --only bank --ohms 1 --run core \
       --corner ss_hot --folder build/wires/runs/bank_1ohm_core --band 0

Give every run a folder of its own. The lock-range testbench runs four
held-tank simulations at a time and has no option to run fewer, so run it
with nothing else beside it.

Cost of each path at ss_hot
---------------------------

The swing at ``ss_hot`` is limited by the tail current, so the fractional drop
of the free-running swing per ohm is the path's cost as a fraction of the
tank's conductance. For the pair's own paths this is an equivalent figure,
because a gate or source resistor also takes drive from the pair. A layout's
cost is the sum over the paths of each coefficient times the path's
resistance per side.

Every figure below comes from the drawn core's extraction (capacitance only,
fingers merged) with the resistors added here, and the other cells as
schematics, at ``ss_hot`` (slow transistors, ``wcs`` passives, 125 C,
1.08 V). Swing and frequency come from the core testbench at band 0 with
VTUNE at VDD/2 (``python3 benches/core.py --corner ss_hot --band 0``, 12 ns).
The reference is that command on the unwired extraction, and each wired row is
``python3 benches/blocks/wires.py --only PATH --ohms X --run core --corner
ss_hot --band 0`` with its own folder. Each run took 27 to 38 s of wall
time. The testbench prints the frequency to four digits, so the frequencies
below were read again from each run's waveform with the testbench's own
measure and are given to 0.1 MHz.

.. list-table::
   :header-rows: 1

   * - Path
     - Ohm per side
     - Swing (mV)
     - Free-running (GHz)
     - Swing change per ohm (%)
   * - none (reference)
     - 0
     - 428.16
     - 19.1120
     -
   * - ``switch``
     - 1
     - 425.16
     - 19.1111
     - -0.70
   * - ``switch``
     - 2
     - 421.89
     - 19.1102
     - -0.73
   * - ``pair_drain``
     - 1
     - 424.41
     - 19.1060
     - -0.88
   * - ``pair_drain``
     - 5
     - 406.90
     - 19.0826
     - -0.99
   * - ``pair_gate``
     - 1
     - 420.61
     - 19.1013
     - -1.76
   * - ``pair_gate``
     - 5
     - 387.80
     - 19.0586
     - -1.89
   * - ``pair_source``
     - 1
     - 412.14
     - 19.1094
     - -3.74
   * - ``pair_source``
     - 5
     - 332.38
     - 19.1013
     - -4.47 (not settled)
   * - ``bank``
     - 1
     - 412.11
     - 19.1105
     - -3.75
   * - ``bank``
     - 5
     - 343.12
     - 19.1070
     - -3.97
   * - ``varactor``
     - 1
     - 425.58
     - 19.1116
     - -0.60
   * - ``varactor``
     - 5
     - 415.45
     - 19.1104
     - -0.59

The 5 ohm ``pair_source`` run still grew 1.65% in its last ns, inside the core
testbench's 2% settling limit, so its swing is a lower bound. Every other run
moved less than 0.1%.

The copy with ``--bare`` run the same way gives the reference's swing and
frequency exactly, so the route through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` adds nothing of its own.

The switch's series resistance also weakens the injection. Its cost on g2
comes from the lock-range testbench (``python3 benches/lockrange.py --corner
ss_hot``), run on the unwired extraction and through ``--run lockrange`` with
2 ohm per side on ``switch``. That testbench holds the tank at band 2 with
VTUNE at 0.405 V, so these figures belong to that setting. g2 and the model's
range come from the lock-range model's held-tank runs on the extraction, and
the lock range from its locked transients.

.. list-table::
   :header-rows: 1

   * - Switch, ohm per side
     - g2 (mS)
     - Lock range (GHz)
     - Model's range (GHz)
     - g2 change per ohm (%)
   * - 0
     - 1.2097
     - 1.0236
     - 1.0736
     -
   * - 2
     - 1.1675
     - 1.0097
     - 1.0597
     - -1.74

The lock range is found by bisection to 50 MHz from brackets placed about the
model's edges, so its 14 MHz fall only follows the model's prediction and is
smaller than the search can tell. The model's range falls 0.65% per ohm. Each
lock-range run took 7.6 to 9.1 minutes of wall time (932 to 1117 CPU s), run
alone on the shared machine.

Coefficients
------------

Use the 1 ohm rows as the coefficients, because the budgets keep every path
other than the switch well under 1 ohm per side:

.. list-table::
   :header-rows: 1

   * - Path
     - Cost per ohm per side
   * - ``switch``
     - 0.70% of the tank's conductance and 1.7% of g2
   * - ``pair_drain``
     - 0.88%
   * - ``pair_gate``
     - 1.8%
   * - ``pair_source``
     - 3.7%
   * - ``bank``
     - 3.8% (band 0, every unit on)
   * - ``varactor``
     - 0.60%

The runs are deterministic, and the swing is read to 0.01 mV against changes
of 3 to 16 mV, so reading error plays no part. The limit is the curvature
between 1 ohm and the larger run, where the coefficients move by 1 to 12%
(19% for the unsettled ``pair_source`` run). Two significant digits can be
trusted, and the second is uncertain by about one unit for the three largest
coefficients. The bank's cost is largest at band 0, where every bank switch
conducts, and band 3 was not run.

Cost on the tank's conductance
------------------------------

The budgets of the tank paths are set on the tank's conductance with the pair
and buffer off, at ``ss_hot``, band 0 and VTUNE 0.54 V, where the released
extraction gives 3.2337 mS at 19.97 GHz (``--run tank`` with ``--bare``). Each
row below is the same run with 1 ohm per side on one path of the released
extraction.

.. list-table::
   :header-rows: 1

   * - Path
     - Conductance (mS)
     - Cost per ohm
   * - ``switch``
     - 3.2403
     - 0.20%
   * - ``pair_drain``
     - 3.2369
     - 0.10%
   * - ``pair_gate``
     - 3.2390
     - 0.16%
   * - ``pair_source``
     - 3.2342
     - 0.015%
   * - ``bank``
     - 3.2668
     - 1.02%
   * - ``varactor``
     - 3.2390
     - 0.16%

These costs leave out what a path does to the pair's gain, which the swing
costs above include, so they are far smaller for the pair's gates and sources.

The first array layout's table
------------------------------

With the first array layout (3 by 3 arrays, before the repairs below, high
values) and its extraction, the
``core`` testbench at ``ss_hot`` and band 0 gives these free-running swings,
each path wired alone and then all together:

.. list-table::
   :header-rows: 1

   * - Wired
     - Ohm a side (high)
     - Swing (mV)
   * - none
     - 0
     - 408.5
   * - ``switch``
     - 12.2
     - 367.4
   * - ``pair_drain``
     - 10.5
     - 361.1
   * - ``pair_source``
     - 2.1
     - 371.2
   * - ``varactor``
     - 15.6
     - 367.2
   * - ``bank``
     - 21.9
     - does not start
   * - ``pair_gate``
     - 24.2
     - does not start
   * - every path, high values
     - as above
     - does not start
   * - every path, typical values
     - the table's typical column
     - does not start


The repaired layout
-------------------

The repairs (tank path attempts 4 to 15) put full Via1 and Via2 risers and
80-cut plate drops on the bank, two gate contacts a finger and widened necks
on the pair, a Metal2 strap on the pair's source bus, and 30 Via3, 30 Via4 and
25 TopVia1 cuts on every landing. With the bias's 3 um unit fingers and the
tank-driven buffer, the core testbench on the wired copy at ``ss_hot`` and
band 0 gives:

.. list-table::
   :header-rows: 1

   * - Wiring
     - Swing (mV)
     - Run
   * - none
     - 612.5
     - ``python3 benches/core.py --corner ss_hot --band 0``
   * - the table's high values
     - 444.4, settled by 20 ns
     - ``python3 benches/core.py --corner ss_hot --band 0 --wiring high --stop 20e-9``

Each figure comes from the merged extraction of the core at commit be7c26b
with the other cells as schematics. The wired tank needs about 15 ns to settle
there, so ``core_swing_wired`` runs 20 ns where ``core_swing`` runs 12 ns.
