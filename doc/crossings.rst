Crossings
=========

Sign-off runs Sneld at ``tt``, ``ss_cold``, ``ss_hot`` and ``ff_hot``. The
specification's ranges also allow combinations that those four corners do not
cover, so the shortest testbenches were run once more at five crossings, each
with a settings file of its own written by ``make tune``. You can repeat the
runs with ``make crossings`` (about 20 minutes on 8 cores). Their corners are
defined in ``tune/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - Supply
     - Temperature
   * - ``ss_cold_hv``
     - slow
     - ``wcs``
     - 1.32 V
     - -40 C
   * - ``ff_cold_hv``
     - fast
     - ``bcs``
     - 1.32 V
     - -40 C
   * - ``ff_hot_lv``
     - fast
     - ``bcs``
     - 1.08 V
     - 125 C
   * - ``ff_wcs``
     - fast
     - ``wcs``
     - 1.32 V
     - 125 C
   * - ``ss_bcs``
     - slow
     - ``bcs``
     - 1.08 V
     - 125 C

Results
-------

Every figure below comes from one ``make crossings`` run of this revision,
with the drawn core's extraction (capacitance only, fingers merged by
``layout/fingers.py``) and the other cells as schematics. Lock is the lock
testbench at 38.5 and 43.5 GHz, wake-up the wake testbench at 38.88 GHz, and
power-down the sleep testbench (largest of band 0 and band 3).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lock at 38.5 GHz
     - Lock at 43.5 GHz
     - stress_v at 38.5 / 43.5 GHz
     - Wake-up
     - Power-down (IBIAS off / on)
   * - ``ss_cold_hv``
     - 0.16 deg, 770 mV
     - 0.25 deg, 758 mV
     - 1.407 / **1.601 V** (pair drain-source)
     - 5.40 ns
     - 0.001 / 0.001 uA
   * - ``ff_cold_hv``
     - **no setting**
     - 0.22 deg, 808 mV
     - none / **1.635 V** (pair drain-source)
     - 3.29 ns
     - 0.018 / 0.018 uA
   * - ``ff_hot_lv``
     - 0.15 deg, 476 mV
     - 0.13 deg, 535 mV
     - 1.244 / 1.247 V
     - 4.19 ns
     - 0.730 / 0.740 uA
   * - ``ff_wcs``
     - 0.37 deg, 610 mV
     - **no setting**
     - 1.443 V / none
     - 4.40 ns
     - 0.857 / 0.869 uA
   * - ``ss_bcs``
     - **no setting**
     - 0.56 deg, 447 mV
     - none / 1.200 V
     - 6.12 ns
     - 0.027 / 0.027 uA

The swing figures are the buffer output at the mixer gates. Every run that had
a setting locked, met the output swing and wake-up rows, and stayed under 2 uA
in power-down.

Misses
------

Five figures miss, and each stays listed in ``signoff/pending``:

* At both cold high-supply crossings the pair's drain-source voltage passes
  1.6 V at 43.5 GHz (1.601 V slow, 1.635 V fast). At -40 C the coil loses a
  quarter of its resistance, so the tank swings 1.54 to 1.57 V differential
  while TAIL dips on every crossing. The bank's off switch, which the review
  of the first circuit found at 1.616 V here, is no longer the worst device.
* At ``ff_cold_hv`` the varactor's stress floor refuses VTUNE below about
  0.37 V, so band 0 starts at 19.315 GHz and 38.5 GHz cannot be set.
* At ``ff_wcs`` band 3 reaches only 21.648 GHz, so 43.5 GHz cannot be set.
* At ``ss_bcs`` band 0 starts at 19.478 GHz, so 38.5 GHz cannot be set.

The last three are the passives moving against the transistors. The tuning
span at the four sign-off corners covers 38.5 to 43.5 GHz with about 0.1 GHz
of output to spare at each end, which is less than the 2 to 3% that a 10% MIM
shift moves the tank.
