Model agreement attempts
========================

The model agreement row holds the model's single-band lock range within 15% of
the range that the lock testbench finds on the transistors, at the same corner
and setting. Every run below used the drawn core's capacitance-only extraction
with the other cells as schematics, at the setting nearest 20.5 GHz of
``tune/CORNER.csv``. The transistors' range is that of the same run's edge
search (bisected to 50 MHz, locked ends). The model's inputs come from the
block runs of ``benches/lockrange.py``: the free-running transient, the tank's
``.ac`` run with the pair and buffer off (``benches/tank.sp``), the locked
transient at twice the free-running frequency and the held-tank runs
(``benches/held.sp``) at 16 input phases.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model
     - Run
     - Result
   * - 1
     - Adler's equation with the injection ratio g2 / 2G, g2 taken as the
       plan defines it at the locked swing, G and C from the tank run
     - ``python3 benches/lockrange.py --corner CORNER`` (this revision, which
       prints ``adler_ghz`` when the ratio is below 1)
     - Missed by a factor of 2 to 3. g2 reads 3.97 mS at ``tt``, 3.75 mS at
       ``ss_cold``, 2.47 mS at ``ss_hot`` and 3.84 mS at ``ff_hot``, so the
       injection ratio is 1.01 and 1.14 at ``tt`` and ``ss_cold``, where
       Adler's equation has no solution. Even its small-injection limit
       g2 / (2 pi C) gives 4.65 GHz at ``tt`` against 2.08 GHz. ``adler_ghz``
       is 3.31 GHz at ``ss_hot`` against 1.05 GHz and 7.12 GHz at ``ff_hot``
       against 2.22 GHz.
   * - 2
     - The held tank carries every block on it (coil, core, buffer, mixer
       load) at six swings. At each phase the swing settles where the
       in-phase current balances, and the output moves to where the tank's
       detuning carries the quadrature current, 2 C V dw = -(Iq - Iq0), with
       Iq0 the quadrature current at rest at the same swing. Swings of 0.4
       to 1.2 times the locked one, C from the coil's 435 pH
     - development runs of the held-tank deck at ``tt``, ``ss_cold`` and
       ``ss_hot``, against the ranges of the previous sign-off run
     - 2.05 GHz against 2.12 GHz at ``tt`` (-3%), 1.90 against 1.72 GHz at
       ``ss_cold`` (+10%), 0.78 against 1.02 GHz at ``ss_hot`` (-24%),
       missed at ``ss_hot``
   * - 3
     - As 2, but Iq0 is taken at the free-running swing, so the tank's own
       tuning with swing (the varactor's and the pair's capacitance) stays in
       the model. Swings of 0.2 to 1.2 times the locked one, C from the tank
       run's inductance and the free-running frequency
     - ``python3 benches/lockrange.py --corner CORNER`` at each corner
     - 2.13 against 2.08 GHz at ``tt`` (2.4%), 1.97 against 1.67 GHz at
       ``ss_cold`` (18.0%), 0.95 against 1.05 GHz at ``ss_hot`` (9.5%), 2.32
       against 2.22 GHz at ``ff_hot`` (4.5%), missed at ``ss_cold``

Attempt 1 fails for a structural reason. At a fixed swing the switch's current
over the input's phase does not trace a circle, as the plan's g2 assumes. At
``tt`` and 1.2 V its in-phase part spans 11.8 mA and its quadrature part only
4.8 mA, so at most phases the switch loads the tank far more than the pair can
supply, and the swing must fall. The input never reaches those phases at the
locked swing, so g2 read there overstates the pull by about two.

The balanced model of attempt 3 is what ``model_ghz`` reports. Its edges at
``ss_cold`` come from phases whose balance falls at 0.36 and 0.62 V, a third
and a half of the locked swing, while the testbench's last locked points sit
at about 0.7 of the locked swing. A check of the small-signal stability of
swing and phase together at each phase point was tried on the same tables. It
did not remove those points, so the model is left as attempt 3 and the row
stays open at ``ss_cold`` with its best figure of 17.96%.
