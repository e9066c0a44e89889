Buffer span attempts
====================

The core asks for about 10 fF of differential tank capacitance to be freed, so
that its tank paths can take cut arrays. The buffer's stage on the tank was the
largest fixed load after the pair: its schematic put 26.13 fF and 6.87 kohm on
each tank node at ``ss_hot`` and 20.5 GHz, which is 13.1 fF of differential
load, and its drawing 33.75 fF and 3.448 kohm. A load of C on each node costs
the coil C/2 of differential capacitance. The buffer must still give at least
300 mV peak differential at the mixer gates from the smallest locked tank swing
at every corner, and the goal at ``ss_hot`` is 345 mV with a few percent on top
for mismatch.

Each figure below is swing at the mixer gates, load on each tank node and its
parallel resistance at ``ss_hot``, from ``python3 benches/blocks/swing.py
--corner ss_hot`` on a trial schematic of the buffer (``--netlist``), with the
drawn bias's extraction feeding BBIAS. The reference is 381.8 mV, 26.13 fF and
6.87 kohm.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at ``ss_hot``
   * - 1
     - The common-source pair kept, its 18.6 um in 6 or 4 fingers instead of
       12.
     - 384.6 mV and 25.54 fF with 6 fingers and an 8.4 um coupling MIM, 391 mV
       and 26.05 fF with 4 fingers. The wider fingers carry more current per
       micron at the same BBIAS, but the load hardly moves.
   * - 2
     - The common-source pair narrowed to 16 um (4 or 5 fingers) and 14 or
       12 um (4 fingers), with the coupling MIM (7.0 to 9.4 um), neutralisation
       (1.6 to 2.2 um) and load (5.15 to 8 um) scaled with it.
     - 371.1 mV and 23.03 fF at 16 um in 4 fingers, 359.2 mV and 19.54 fF at
       14 um, 311.6 mV and 16.7 fF at 12 um. Every step costs about 15 to 18 mV
       a fF, because BBIAS fixes the current per micron and the mixer's 26 fF
       sets the output's impedance. A longer load loses swing, since the drain
       runs into triode at 1.08 V. Not kept.
   * - 3
     - A source follower on each tank node with an 18.6 um sink on BBIAS, with
       no coupling MIM.
     - 301.6 mV and 15.96 fF at 18.6 um, 256.8 mV and 9.96 fF at 10 um. The
       body effect holds the gain near 0.45, and a follower into a capacitive
       load gives the tank negative resistance (-1.97 and -3.42 kohm), which
       the resistance row cannot take. Not kept.
   * - 4
     - A differential pair with its gates on the tank nodes, a tail on BBIAS
       and no coupling MIM or bias resistor.
     - 324.4 mV, 14.92 fF and 2.277 kohm at 10 um with a 37.2 um tail. The
       pair's gate-source voltage leaves the tail in triode, so it gave
       1.4 mA, not 2.1 mA.
   * - 5
     - The same pair with the tail at 60 and 80 um and neutralisation from
       each tank node to the output in phase with it.
     - 374.0 mV, 17.5 fF and 3.741 kohm with 10 um in 4 fingers, a 60 um tail
       in 20 fingers and a 1.14 um MIM. 357.3 mV and 14.04 fF at 8 um with an
       80 um tail. Kept at 10 um and 60 um with the MIM at 1.15 um, for the
       kit's least MIM area of 1.3 um2: 373.7 mV, 17.53 fF, 3.794 kohm.
   * - 6
     - The tail cut from 60 to 48 um, for less gate-source voltage on the pair.
     - 355.2 mV, 17.24 fF, 4.025 kohm. The drawn swing would fall to about
       309 mV. Not kept.

The drawn pair (``signoff run signoff/buffer.toml``) puts 21.34 fF and
3.304 kohm on each tank node at ``ss_hot`` and gives 325.6 mV at the mixer
gates there. That frees 6.2 fF of differential tank capacitance against the
drawn common-source stage and 4.3 fF against its schematic, not the 10 fF that
the core asks for. The rest must come from the injection switch or the pair.
