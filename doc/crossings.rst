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

Every figure below comes from one ``make crossings`` run with the 48 times
tail and its band-3 trim, on the settings that ``make tune`` recorded for it,
with the drawn core's and the drawn bias's extractions (capacitance only,
fingers merged by ``layout/fingers.py``) and the other cells as schematics.
That run was made before the input network was drawn and before the buffer was
redesigned to take its gates from the tank, and the crossings were not run
again, so the table describes those cells and not the current macro. It also
had the tail's first drain switches, 225 and 75 um, which were then narrowed
to 108 and 36 um for the power-down row, so the power-down figures below are
high by about the 0.57 uA that the narrowing saved at ``ff_hot``. Lock is the
lock testbench at 38.5 and 43.5 GHz, wake-up the wake testbench at 38.88 GHz,
and power-down the sleep testbench (largest of band 0 and band 3).

On the current whole drawn part, with each crossing's own settings in
``tune/``, two results differ from the table. ``ss_bcs`` fails to lock at
43.5 GHz, so that cell is withdrawn. At ``ss_cold_hv`` and ``ff_cold_hv`` the
buffer's input devices exceed 1.6 V gate-source at 38.5, 41.0 and 43.5 GHz,
and the cross-coupled pair exceeds 1.6 V gate-source and drain-source at
``ff_cold_hv`` and 41.0 GHz, which the stress column does not show.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lock at 38.5 GHz
     - Lock at 43.5 GHz
     - stress_v at 38.5 / 43.5 GHz
     - Wake-up
     - Power-down (IBIAS off / on)
   * - ``ss_cold_hv``
     - 0.25 deg, 783 mV
     - 0.29 deg, 742 mV
     - 1.538 (pair drain-source) / 1.494 V (bank gate-drain)
     - 2.50 ns
     - 0.001 / 0.001 uA
   * - ``ff_cold_hv``
     - 0.11 deg, 834 mV
     - 0.24 deg, 795 mV
     - **1.627 V** (pair drain-source) / 1.565 V
     - 1.85 ns
     - 0.023 / 0.023 uA
   * - ``ff_hot_lv``
     - 0.17 deg, 528 mV
     - 0.19 deg, 515 mV
     - 1.202 / 1.223 V
     - 2.32 ns
     - 2.021 / 2.701 uA
   * - ``ff_wcs``
     - 0.35 deg, 646 mV
     - **no setting**
     - 1.470 V / none
     - 2.21 ns
     - 2.282 / 3.164 uA
   * - ``ss_bcs``
     - **no setting**
     - withdrawn, fails to lock now
     - none / withdrawn
     - 3.34 ns
     - 0.091 / 0.103 uA

The swing figures are the buffer output at the mixer gates.

Misses
------

These figures miss, and each stays listed in ``signoff/pending``:

* At ``ss_cold_hv`` and ``ff_cold_hv`` the buffer's input devices and the
  cross-coupled pair exceed 1.6 V. On the current whole drawn part with each
  crossing's own settings, the buffer's input devices pass 1.6 V gate-source
  at 38.5, 41.0 and 43.5 GHz at both crossings, and the pair passes it
  gate-source and drain-source at ``ff_cold_hv`` and 41.0 GHz. The crossing run above, made on the earlier cells, gave the
  pair's drain-source voltage 1.627 V at ``ff_cold_hv`` and 38.5 GHz.
* At ``ss_bcs`` 43.5 GHz fails to lock on the current whole drawn part with
  the settings in ``tune/ss_bcs.csv``.
* At ``ss_cold_hv`` 42.0 GHz has no setting. Band 2 reaches 20.863 GHz, and
  band 3's points below VTUNE 0.495 V lie under the varactor's stress floor,
  which the larger swing raises (``make tune``).
* At ``ff_wcs`` band 3 reaches only 21.572 GHz, so 43.5 GHz cannot be set. 43.2
  GHz now has a setting there.
* At ``ss_bcs`` band 0 starts at 19.361 GHz, so 38.5 GHz cannot be set.

``ff_cold_hv`` now reaches 43.5 GHz. The sleep figures at ``ff_hot_lv`` and
``ff_wcs`` pass 2 uA with the first drain switches. The crossings hold no row
of the specification, and the narrower switches were measured only at
``ff_hot`` (1.71 uA).
