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
     - 0.18 deg, 770 mV
     - 0.28 deg, 757 mV
     - 1.404 / **1.601 V** (pair drain-source)
     - 5.40 ns
     - 0.001 / 0.001 uA
   * - ``ff_cold_hv``
     - 0.12 deg, 824 mV
     - **no setting**
     - 1.599 V (varactor gate-channel) / none
     - 3.29 ns
     - 0.018 / 0.018 uA
   * - ``ff_hot_lv``
     - 0.19 deg, 473 mV
     - 0.14 deg, 536 mV
     - 1.137 / 1.247 V
     - 4.19 ns
     - 0.730 / 0.740 uA
   * - ``ff_wcs``
     - 0.36 deg, 608 mV
     - **no setting**
     - 1.440 V / none
     - 4.45 ns
     - 0.857 / 0.869 uA
   * - ``ss_bcs``
     - **no setting**
     - 0.51 deg, 447 mV
     - none / 1.199 V
     - 6.07 ns
     - 0.027 / 0.027 uA

The swing figures are the buffer output at the mixer gates. Every run that had
a setting locked, met the output swing and wake-up rows, and stayed under 2 uA
in power-down.

Misses
------

Four figures miss, and each stays listed in ``signoff/pending``:

* At ``ss_cold_hv`` the pair's drain-source voltage passes 1.6 V at 43.5 GHz
  (1.601 V). At -40 C the coil loses a quarter of its resistance, so the tank
  swings about 1.54 V differential while TAIL dips on every crossing.
* At ``ff_cold_hv`` band 3 reaches only 21.681 GHz, so 43.5 GHz cannot be set.
  Band 0 starts at 19.255 GHz, inside the 50 MHz that a band end may give, so
  38.5 GHz now locks there, with the varactor at 1.599 V.
* At ``ff_wcs`` band 3 reaches only 21.542 GHz, so 43.2 and 43.5 GHz cannot be
  set.
* At ``ss_bcs`` band 0 starts at 19.404 GHz, so 38.5 GHz cannot be set.

The last three are the passives moving against the transistors. With the cut
arrays' 2.2 fF and the coil re-centred to 432 pH, the tuning span at the four
sign-off corners covers 38.5 to 43.5 GHz with 0.08 to 0.55 GHz of output to
spare at its ends (0.08 GHz at the top at ``ff_hot``), which is less than the 2 to
3% that a 10% MIM shift moves the tank.
