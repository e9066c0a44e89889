Lock range attempts
===================

The lock range row asks for at least 1.0 GHz of input range on one band at
fixed tuning, at the setting whose free-running output is nearest 20.5 GHz.
Each attempt below gives the circuit that was simulated, the run and its
result. Every figure comes from the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Circuit
     - Run
     - Result at tt
   * - 1
     - Switch 10 um (ng=10), input MIM 216 fF, 28 fF centring MIM on each tank node
     - ``signoff sim signoff/sneld.toml lockrange --corner tt``
     - 0.37 GHz (40.825 to 41.195 GHz, band 2, VTUNE 0.45 V), missed
   * - 2
     - Switch 60 um (ng=60), input MIM 864 fF, no centring MIM
     - ``signoff sim signoff/sneld.toml lockrange --corner tt`` after ``make tune``
     - 2.12 GHz (39.912 to 42.032 GHz, band 2, VTUNE 0.45 V, EMF 0.6395 V), met at tt
