Model agreement attempts
========================

The model agreement row holds the model's single-band lock range within 15% of
the range that the lock testbench finds on the transistors, at the same corner
and setting. Every run below used the drawn core's capacitance-only extraction
with the other cells as schematics, at the setting nearest 20.5 GHz of
``tune/CORNER.csv``. The transistors' range is that of the same run's edge
search (locked ends). The model's inputs come from the block runs of
``benches/lockrange.py``: the free-running transient, the tank's ``.ac`` and
``.noise`` run with the pair and buffer off (``benches/tank.sp``), the locked
transient at twice the free-running frequency and the held-tank runs
(``benches/held.sp``) at 16 input phases and six swings. Runs named
``lockrange.py`` were made with ``python3 benches/lockrange.py --corner CORNER``
at that attempt's revision of the deck and model.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model and held-tank deck
     - Result (model against transistors)
   * - 1
     - Adler's equation with the injection ratio g2 / 2G, g2 read at the
       locked swing. Deck: both tank nodes held by grounded sources, input
       phase set by the SIN source's phase
     - 4.65 against 2.08 GHz at ``tt`` in the small-injection limit
       g2 / (2 pi C), with g2 3.97 mS. The injection ratio was 1.01 at
       ``tt`` and 1.14 at ``ss_cold``, where Adler's equation has no
       solution, and 3.31 against 1.05 GHz at ``ss_hot``. Missed everywhere
       (``lockrange.py``)
   * - 2
     - The held tank carries every block on it (coil, core, buffer, mixer
       load). At each phase the swing settles where the in-phase current
       balances, and the output moves to where the tank's detuning carries
       the quadrature current, 2 C V dw = -(Iq - Iq0), with Iq0 the resting
       quadrature current at the same swing, C from the coil's 435 pH
     - 2.05 against 2.12 GHz at ``tt`` (-3%), 1.90 against 1.72 GHz at
       ``ss_cold`` (+10%), 0.78 against 1.02 GHz at ``ss_hot`` (-24%), from
       development runs of the deck. Missed at ``ss_hot``
   * - 3
     - As 2, with Iq0 taken at the free-running swing, so the tank's own
       tuning with swing stays in the model, and C from the tank run
     - 2.4% at ``tt``, 17.96% at ``ss_cold`` (1.97 against 1.67 GHz), 9.5% at
       ``ss_hot``, 4.5% at ``ff_hot`` (``lockrange.py``). Missed at
       ``ss_cold``
   * - 4
     - As 3, with the input started at zero so that GATE starts at its mean
       (see below)
     - 1.20 against 2.10 GHz at ``tt`` (42.9%), 47.1% at ``ss_cold``, 50.1%
       at ``ss_hot``, 32.5% at ``ff_hot``. Adler's equation with its ratio
       gave 2.66, 2.19, 0.77 and 2.78 GHz. Missed everywhere
       (``lockrange.py``)
   * - 5
     - As 4, with the tank held by two sources in series, so that only its
       differential swing is held and its common mode is free
     - 14.4% at ``tt``, 17.96% at ``ss_cold`` (1.97 against 1.67 GHz), 4.9%
       at ``ss_hot``, 9.2% at ``ff_hot`` (``lockrange.py``). Missed at
       ``ss_cold``
   * - 6
     - As 5, with C taken from the slope of the resting held tank's
       quadrature current at 2% either side of the free-running frequency
     - 11.8% at ``tt`` (2.36 against 2.11 GHz), 11.7% at ``ss_cold`` (1.91
       against 1.71 GHz), 4.9% at ``ss_hot`` (1.07 against 1.02 GHz), 9.2% at
       ``ff_hot`` (2.37 against 2.17 GHz), met at every corner
       (``lockrange.py``, edges to 50 MHz)

Attempt 6 is the model that ``model_ghz`` reports, and sign-off's own figures
are in the datasheet.

Attempts 1 to 3 measured with a deck that was wrong in two ways. The SIN
source with a phase starts at its first value, so the operating point charged
the input's coupling MIM to that value, and GATE sat up to 0.45 V off VDD for
the whole 1.5 ns run (its time constant is 1.7 ns). The in-phase current over
the input's phase then spanned 11.8 mA at ``tt`` against 4.8 mA of
quadrature, far from the circle of a modulated conductance. The grounded
sources also held the tank's common mode at VDD, where the coil and the pair
move it at 2f. With both held, no input phase balanced at the 1.2 V swing
that the locked transient keeps at ``tt``, which is why attempt 4 fell short.
With the common mode free (attempt 5) the balance falls at 1.22 V near the
centre phase, and the model's edges lie at a swing of about 0.89 V, where the
testbench's last locked points also sit.

Adler's equation with the plan's g2 does not serve this divider. The switch's
current over the input's phase traces an ellipse whose in-phase axis is about
twice its quadrature axis, so the input pulls the swing as much as the phase.
At the lock edges the swing has fallen to about 0.7 of its locked value and
the switch pulls less than g2 read at the locked swing says. The balanced
model keeps the injection-locking equations (the phase condition of Adler's
equation and the oscillator's amplitude balance) and takes the switch's whole
current from the held tank in place of a single g2.
