Swing attempts
==============

The release's fixed 4 mA tail gave band 0 at ``ss_hot`` 408.5 mV of free-running
tank swing (``core`` testbench) and 1.601 V across the pair at -40 C, 1.32 V and
43.5 GHz (``lock`` testbench at ``ss_cold_hv``). The tail is taken from IBIAS, so
the reference moves it by 10% with the corner, and its 0.13 um mirror lost a
further 17% at ``ss_hot``, where the pair leaves the tail only 0.30 V of drain.
The tail is bounded at 5.5 mA at every corner.

Each attempt gives its circuit, the run that judged it and its result. Unless
said otherwise, the runs use the drawn core's capacitance-only extraction with
the other cells as schematics, at the settings of the release.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Circuit
     - Result
   * - 1
     - A mirror ratio shaped by supply and threshold: an NMOS (2 or 4 um by
       0.5 um) beside the reference diode, its gate on a divider at 0.40 to 0.48
       of VDD, steals IBIAS where the supply is high or the threshold low, so
       that ``ff_hot`` and the cold high-supply crossing get less tail than
       ``ss_hot``. Bias alone, DC, TAIL held at each corner's voltage, 57 times
       IBIAS.
     - Rejected. With 2 um at 0.40 of VDD the tail is 4.02 mA at ``ss_hot``,
       3.53 mA at ``ff_hot`` and 4.26 mA at ``ss_cold`` and 1.32 V, as wanted,
       but the thief works on the slope of its own threshold. 0.44 of VDD, or
       4 um, leaves 1.27 mA at tt and under 1 uA at ``ff_cold_hv``, so a few mV
       of threshold mismatch or divider error moves the tail by tens of
       percent. It also gives less tail when hot, the opposite of what the
       drift needs.
   * - 2
     - A fixed ratio of 48 in 0.5 um unit fingers (2% current sigma), the tail
       cut at its drain so that its gate line stays at bias while asleep. The
       ratio is the largest that keeps ``ff_hot`` within 5.5 mA.
     - Band 0 at ``ss_hot`` swings 584.7 mV (``core``), the mixer gates get
       410.5 mV at 38.5 GHz and ``wake_up`` falls to 3.5 ns at ``ss_hot``. The
       pair at ``ss_cold_hv`` and 43.5 GHz rises to 1.677 V, because the mirror
       gives 4.6 mA at 1.32 V against 3.7 mA at ``ss_hot``.
   * - 3
     - Attempt 2 with a band-3 trim: a quarter of the tail's unit fingers have a
       drain switch of their own that B1 and B0 high turn off, so band 3, which
       has the least capacitance and the largest tank resistance, runs at 36
       times IBIAS.
     - Kept. The pair at ``ss_cold_hv`` and 43.5 GHz falls to 1.497 V, and the
       largest device voltage there moves to the bank switch. Band 3 at
       ``ss_hot`` still swings 714.1 mV (``core``), and the mixer gates get
       447.5 mV at 43.5 GHz. The band-0 offset between ``ss_cold`` and
       ``ss_hot`` falls from -0.54 to -0.085 GHz of input (``make tune`` files
       of both runs, ``python3 -m sneld.drift``).

The drain switches of attempt 3 were then narrowed from 225 and 75 um to 108 and
36 um, because their leakage took the power-down current at ``ff_hot`` to
2.28 uA (see the design failures). That costs about 0.1 mA of tail at
``ss_hot`` (3.83 to 3.73 mA, ``signoff run signoff/bias.toml``).

The hot and cold swings are still unequal. Band 0 swings 1201 mV at ``ss_cold``
against 584.7 mV at ``ss_hot`` (``core``), a ratio of 2.05 where the release had
2.65. A tail that rises with temperature needs a reference of its own (a PTAT
branch or a peak detector loop), which the bias, one external IBIAS and no
self-biased block, leaves out. With attempt 3 every setting's offset at the
other temperature is at most 0.24 GHz of input, against half ranges of 0.40 GHz
in band 0 (lock-range testbench at the 38.5 GHz setting) and 0.60 GHz in band 2
(``lock_range``) at ``ss_hot``, so it was not pursued.

Lock range
----------

The ``lock_range`` goal of 1.3 GHz at every corner is missed at ``ss_hot``.
The release's 4 mA tail gave 1.03 GHz there, and attempt 2's 48 times tail gave
1.20 GHz (``signoff run signoff/sneld.toml``, 225 and 75 um drain switches).
A larger tail at ``ss_hot`` is bounded by the 5.5 mA at ``ff_hot``, which a
fixed ratio reaches first (attempt 1).

A third attempt widened the injection switch from 44 to 60 um (30 fingers of
2 um), in the schematic and in ``layout/core.py``, and ran the lock-range
testbench at ``ss_hot`` on the redrawn core's extraction with the drawn bias.
The wider gate takes 12.6% of the gate amplitude at the recorded EMF (349.6 mV),
so the run used ``--scale 1.144`` to put 398 mV on the gate. The range rose to
1.371 GHz (39.303 to 40.674 GHz), with g2 1.91 mS at the locked swing. The
switch's inverted channel also adds tank capacitance, and band 2's free-running
frequency at VTUNE 0.54 V fell from 20.48 to 19.96 GHz, 2.5%. Band 3's top at
``ff_hot`` (21.86 GHz against the 21.75 GHz that 43.5 GHz needs) would fall by
about as much, and the coil cannot be re-centred to win it back, because band 0
starts at 19.02 GHz at ``ff_hot``, only 1.2% under the 19.25 GHz that 38.5 GHz
needs. The attempt was not kept. The goal stays open with its best figure on the
circuit as built, 1.19 GHz (CI run of 3a4e869), until the tuning span can carry
a wider switch.
