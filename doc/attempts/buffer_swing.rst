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
