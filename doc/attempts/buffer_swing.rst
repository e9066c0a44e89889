Buffer swing attempts
=====================

The buffer's own row drives the drawn buffer's tank side with the smallest
locked tank swing of the macro at each corner (677.7 mV at ``ss_hot``, lock
testbench at 38.5 GHz) and holds the mixer gates at 300 mV or more. The first
drawn buffer misses it at ``ss_hot`` with 292.0 mV. Every figure below comes
from that configuration's sign-off run on the buffer's capacitance-only
extraction with the drawn bias's extraction feeding BBIAS, unless it says
otherwise. The first cut, its configuration and its testbench are kept on the
branch ``buffer-layout`` (commit aa3be70) and are not in the tree until the
redesign.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at ``ss_hot``
   * - 1
     - A wider gap between the gate and output tracks, and narrower output
       tracks.
     - The gate-to-drain wiring fell from 6.7 to 6.0 fF a side, and the swing
       rose from 289.5 to 292.0 mV. The tracks are not the main cause. Kept.
   * - 2
     - The neutralisation MIMs resized in the schematic and the layout, 1.2 to
       2.75 um a side.
     - 321.9 mV at 1.2 um, 310.9 mV at 1.5 um, 292.0 mV at 1.95 um, 254.8 mV at
       2.75 um. A ``.ac`` run at 20.5 GHz on the same extractions (a one-off deck beside the buffer testbench, not kept in the project) gives each
       tank node 1.28 kohm at 1.5 um, 1.67 kohm at 1.95 um and 3.99 kohm at
       2.75 um, with 38.1 to 42.5 fF. Less neutralisation buys swing with tank
       loss, which the row's ideal drive does not see, so the schematic's
       1.95 um was kept. The 2.75 um plate also broke TopMetal1 spacing.
   * - 3
     - The buffer's bias current raised 18% (the PMOS mirror output from 22 to
       26 units), tried on a copy of the bias extraction.
     - 305.5 mV. The output node is set by its capacitance at 20.5 GHz, so the
       current buys little, and the tank load is unchanged. Not kept.

None of these reaches the cause, which is the drawn gate node's capacitance
(about 10.5 fF to VSS and 6 fF to its own drain a side) behind the 133 fF
coupling MIM. The next design step is the amplifier and its coupling together:
fewer, wider fingers or a smaller device with more current per micron, and a
coupling ratio set with the drawn gate capacitance, checked against the tank
load that the buffer presents at ``ss_hot``.

Redesign
--------

The redesign kept the schematic's topology and current, and attacked the drawn
gate node. Its configuration gained two rows at ``ss_hot`` on the load that the
drawn buffer puts on each tank node at 20.5 GHz (at most 28.3 fF and at least
2.9 kohm), which the swing testbench prints from an ``.ac`` run on the same
extraction. The figures below are swing, tank capacitance and tank resistance
at ``ss_hot``, each from that testbench on the buffer's extraction with the
drawn bias's extraction feeding BBIAS. The first cut gives 292.0 mV, 39.48 fF
and 1.674 kohm there, and its schematic with the former estimates 372.8 mV,
28.54 fF and 3.10 kohm.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at ``ss_hot``
   * - 4
     - The gate track narrowed from 1.0 to 0.5 um, with one gate riser.
     - 295.4 mV, 38.78 fF, 1.782 kohm. The gate-drain wiring fell from 6.0 to
       5.0 fF. Kept, later with two risers.
   * - 5
     - Wiring capacitors removed from a copy of the first cut's extraction, one
       group at a time, to price each.
     - Without the gate-drain wiring 317.2 mV, 35.93 fF, 3.016 kohm. Without the
       gate-VSS wiring 305.9 mV, 33.3 fF, 1.502 kohm. Without both 332.5 mV,
       29.33 fF, 2.697 kohm, and with an 8.4 um coupling MIM as well 320 mV,
       28.11 fF, 2.954 kohm. The 8.4 um MIM alone gives 276.6 mV and 37.24 fF.
       Only a gate node with almost no wiring and a smaller MIM reaches
       28.3 fF. Not kept (a copy only).
   * - 6
     - A cascode on each side with its gate at VDD, without neutralisation
       (schematic only).
     - 252.2 mV, 27.34 fF, 1.634 kohm. The 1.08 V supply leaves no headroom
       and the tank resistance did not improve. Not kept.
   * - 7
     - The pair redrawn as 12 fingers of 1.75 um (21 um).
     - 333.7 mV, 36.0 fF, 1.876 kohm, with 12% more current, because the wide
       fingers carry more current per micron at the same BBIAS.
   * - 8
     - The same 12 fingers narrowed to 1.55 um (18.6 um), which restores the
       current.
     - 312.5 mV, 33.98 fF, 2.244 kohm.
   * - 9
     - The neutralisation MIM swept on that drawing (2.15, 2.2, 2.25 and
       2.35 um), and the load length (4.6 and 5.8 um).
     - 303.4 mV and 2.792 kohm at 2.15 um, 301.1 mV and 2.975 kohm at 2.2 um,
       298.8 mV and 3.184 kohm at 2.25 um, 294.2 mV and 3.704 kohm at 2.35 um,
       with 34.7 to 35.4 fF. The loads moved the swing by under 2 mV. The
       2.2 um MIM and the 5.15 um load were kept.
   * - 10
     - Drawn at 2.2 um, with the load's Via2 row sized from the real stub
       width.
     - 300.7 mV, 34.86 fF, 3.001 kohm, the configuration's sign-off figures.
       Kept.
   * - 11
     - The gate track moved above the output tracks.
     - LVS found a short: the load's Via2 row on the output track landed on a
       gate riser's Metal2. Reverted.

Attempt 10's schematic was then frozen, because the macro's settings were
recorded on it, and the drawing alone was reworked. Each figure is again swing,
tank capacitance and tank resistance at ``ss_hot``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change to the drawing
     - Result at ``ss_hot``
   * - 12
     - The coupling MIM moved down so that its plate tab sits on the gate
       track, which removes the 2.4 um Metal4 strap.
     - 300.6 mV, 34.87 fF, 2.961 kohm. Magic charges about 30 to 40 aF per um
       of wire edge against 9 to 18 aF per um2 of area, so a narrower wire gains
       little and only a shorter one helps. Kept.
   * - 13
     - One gate riser at each device's outer end instead of two inside the
       drain region, with a shorter gate track, and the dummies moved out by
       0.2 um to clear M1.b.
     - 305.5 mV, 34.15 fF, 3.476 kohm. Kept.
   * - 14
     - The riser three cuts wide, the drain stubs 0.1 um inward and a 0.6 um
       dummy gap.
     - 304.6 mV, 34.25 fF, 3.41 kohm. Kept for the cuts.
   * - 15
     - The gate resistors hung just above the gate track (a 0.8 um Metal2 run
       instead of 6.6 um).
     - 304.3 mV, 34.06 fF, 3.478 kohm. Kept.
   * - 16
     - The neutralisation MIMs moved down to just above the output tracks, and
       the gate riser filled with Via1 and Via2 rows up its height.
     - 306.4 mV, 33.75 fF, 3.448 kohm, with the tank path at 13.58 ohm a side
       (19.45 ohm high, from 25.14). Kept (b91d241).

Copies of the extraction with single capacitors edited show that each fF from
the gate to VSS costs about 0.62 fF on the tank and each fF from the gate to its
own drain about 0.68 fF, and the drawn parasitics add about 8 fF over the
schematic's 26.13 fF. Reaching 28.3 fF needs about 80% of them gone, and the
coupling MIM's Metal5 bottom plate alone is about 2.3 fF of the gate's
capacitance to VSS. That needs a smaller coupling MIM with more gain behind
it, which is a change of the schematic and so of the macro's settings.

With attempt 16 the buffer's own swing row is met at every corner (569.9,
526.9, 306.4 and 513.8 mV at ``tt``, ``ss_cold``, ``ss_hot`` and ``ff_hot``),
and the tank resistance row too. The tank capacitance row is missed by 5.5 fF.
The drawn gate node still holds 6.3 fF to VSS and 2.2 fF to its own drain, and
the tank port adds 1.5 fF. The macro's testbenches keep the buffer's schematic
(26.13 fF and 6.87 kohm on each tank node at ``ss_hot``, over-neutralised by the
2.2 um MIMs that the drawn coupling needs) until the drawn buffer fits the
tank.
