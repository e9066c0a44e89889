Sneld datasheet
===============

Sneld is a direct injection-locked divide-by-two on IHP SG13G2, delivered as a
hard macro. It takes the first LO of a 60 GHz dual-conversion receiver (38.88
to 43.20 GHz on channels 1 to 4) and gives your I/Q mixers a locked
differential second LO at half that frequency. A cross-coupled NMOS pair
oscillates on a centre-tapped LC tank near half the input frequency, and an
NMOS switch across the tank, gated by the LO, pulls the tank's zero crossings
onto alternate input cycles. Four MIM bands and a MOS varactor pair place the
free-running frequency, so a narrow single-band lock range still covers 38.5
to 43.5 GHz. A differential pair, driven straight from the tank, drives the
mixer gates, and EN powers the whole macro down.

The drawn core (pair, switch, band bank and varactors) is 118.5 by 105.5 um.
The pair sits in common centroid between dummies, the switch is placed on the
axis, and the bank and varactors are mirrored about it. TANKP and TANKN leave
on the top metal for the coil's pads. The core is clean in the kit's KLayout
DRC and in the kit's wide-line spacing rules (``make spacing``), and matches
its schematic in LVS.

.. image:: core_layout.png
   :alt: Drawn core, main layers

Views
-----

The macro is delivered in these views. Every block is drawn, and
``layout/sneld.py`` places them into the drawn part of the macro,
``sneld_drawn`` (266.0 by 214.0 um), whose coil pads TANKP and TANKN are
TopMetal2 pins at its top edge. The coil is outside it and is given as a model.

.. list-table::
   :header-rows: 1

   * - View
     - Where
     - Made by
   * - SPICE
     - ``ip/*.sp`` (the macro in ``ip/sneld.sp``)
     - written by hand
   * - Extracted netlists
     - ``build/extracted/`` for each block and for the whole drawn part
       (capacitance only, fingers merged for the core, bias, buffer and drawn
       part)
     - ``make extract``
   * - GDS
     - ``build/layout/``, one file a drawn block and ``sneld_drawn.gds``
     - ``make layout`` (``layout/core.py``, ``bias.py``, ``input.py``,
       ``buffer.py``, ``decap.py``) and ``make layout-sneld``
       (``layout/sneld.py``)
   * - LEF
     - ``build/layout/sneld_drawn.lef`` (size, pins and obstructions)
     - ``make layout-sneld`` (``layout/sneld.py``)

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 30 48

   * - Port
     - Direction
     - Level
     - Note
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - One supply and one ground. The testbenches feed VDD through 0.5 ohm and
       100 pH of rail, and the macro's own 2.8 pF decap carries the 2f current.
   * - INP
     - input
     - 400 mV peak at GATE, from a 50 ohm source with an EMF of 0.567 to
       0.639 V peak
     - The first LO, AC-coupled through an 864 fF MIM with a 2 kohm gate bias
       to VDD. The EMF needed at each input frequency and corner is given in
       the source EMF table below. The table holds on separate cells. On the
       whole drawn part it gives about 6% less than 400 mV at GATE (6.1% at
       ``ss_hot`` and 38.5 GHz and 5.8% at ``ff_hot`` and 43.5 GHz, in the
       drawn part's sign-off run in the CI run of bdc3e85).
   * - IBIAS
     - input
     - 100 uA into the pin
     - Reference current. The testbenches move it by 10% with the corner.
       Keep IBIAS flowing while EN is low, because ``wake_up`` is met only
       with IBIAS already flowing when EN rises.
   * - EN
     - input
     - CMOS
     - High runs the macro, low powers it down.
   * - B1, B0
     - input
     - CMOS
     - Band, from 0 (most capacitance, lowest frequency) to 3.
   * - VTUNE
     - input
     - from the corner's stress floor to VDD
     - Varactor control, driven through a 1 kohm DAC, with 2 pF on the pin.
   * - OUTP, OUTN
     - output
     - 300 mV peak differential or more at the mixer gates
     - Each side drives a 200 fF MIM into a 30 fF mixer gate biased through
       5 kohm.

The stress floor is the peak tank voltage less 1.6 V, plus 20 mV. Below it the
varactor oxide sees more than 1.6 V, so you must never set VTUNE lower than
the recorded settings of your corner.

Settings against input frequency
--------------------------------

The divider locks only within about 1 to 2 GHz of twice its free-running
frequency, so you must set the band and VTUNE for each channel. The tables
below give the setting recorded for every input frequency at the four corners
``tt`` (27 C, 1.2 V), ``ss_cold`` (-40 C, 1.08 V), ``ss_hot`` (125 C, 1.08 V)
and ``ff_hot`` (125 C, 1.32 V). They were written by ``make tune`` from
free-running sweeps and locked calibration runs of the extracted core, bias,
input network and decap, with the buffer's schematic and the coil model, and
the sign-off lock runs use exactly these
settings. Only free-running points whose swing had settled and whose VTUNE lies
above the stress floor were kept.

Silicon will not sit at a named corner, so your receiver should find the band
and VTUNE by its own calibration. The spread between the corners shows how far
that calibration must reach. The 38.0 and 44.0 GHz rows at ``tt`` lie outside
the specified range, and only the stretch row ``lock_wide`` runs them (0.16 and
0.21 degrees of drift in the sign-off run of a6ee1e7, extracted cells with the
buffer's schematic).

.. image:: datasheet_settings.png
   :alt: Band and VTUNE against input frequency at each corner

.. include:: datasheet_settings.rst

Temperature drift
-----------------

A setting recorded at one temperature still locks when the die warms or cools,
as long as the free-running frequency stays within the band's lock range. The
tables below give, for every setting recorded at ``ss_cold`` (-40 C), twice
the free-running frequency at ``ss_hot`` (125 C) with the same band and VTUNE,
less the input frequency, and the same for the settings of ``ss_hot`` run at
``ss_cold``. The two corners are the same slow die at 1.08 V, so the offset is
the temperature's alone. It is no single coefficient: it changes sign across
the bands and moves with VTUNE, because part of it follows the swing, which is
larger when cold.

Compare each offset with the lock range of its band at ``ss_hot``, the
narrowest. The lock-range testbench gives 0.80 GHz at the 38.5 GHz setting in
band 0 (38.17 to 38.97 GHz), and the ``lock_range`` row gives band 2's. The
``lock_drift`` row runs each of 38.5 GHz, 43.5 GHz and the four channels at
``ss_hot`` with the settings of ``ss_cold`` and the other way round, each with
its own corner's source EMF. A setting whose VTUNE lies below the other
corner's usable sweep (below its stress floor) reads "outside the sweep", since
the offset is never extrapolated. Note that the 0.80 GHz range of band 0 was
measured with an earlier netlist.

.. include:: datasheet_drift.rst

Results
-------

Every figure in this section comes from the sign-off runs of a6ee1e7
(``signoff run signoff/sneld.toml`` and ``signoff run signoff/core.toml``)
unless its caption names another run. The macro testbenches (lock, lock range,
wake and sleep) simulate the capacitance-only extractions of the drawn core,
bias, input network and decap, with each device's fingers merged into one
instance, and the buffer's schematic with the coil model. The sign-off tool
labels these figures "schematic", because the buffer in these runs is its
schematic. The ``core_swing`` row simulates the core's extraction with its
fingers merged, with the rest of the macro as its fixture.

The figures hold on separate cells only. The whole drawn part runs lower than
the separate cells on which the settings in ``tune/`` were recorded, and the
lock range at ``ss_hot`` is too narrow to absorb that. On the whole drawn part
with these settings, ``ss_hot`` fails ``lock_band`` at every input frequency
but 41.5, 43.0 and 43.5 GHz, fails ``lock_channels`` at 38.88 GHz, fails
``output_swing`` at every frequency but 41.5 GHz and fails ``lock_drift`` at
38.5 GHz, and the 25 ns wake testbench run never reaches lock at 38.5 and
41.0 GHz. ``signoff/pending`` lists these under ``whole_extraction``.

Each row of the table is judged at all four corners unless a corner reads "not
run". The worst figure is the one nearest its limit over every corner,
input frequency and mismatch sample, and the corner columns give the worst
figure at each corner. Only ``model_agreement`` and ``phase_noise`` involve
the model, and the lock-range model section below explains them.

.. include:: datasheet_results.rst

``ss_hot`` is the limiting corner for lock range, output swing and the core's
free-running swing, since the slow devices at 125 C and 1.08 V give the pair
the least gain. Wake-up is slowest at ``ss_cold``.
``lock_wide`` is a stretch row. At 37.5 and 44.5 GHz the ``tt`` settings
file has no setting, so those runs give no figure and the row reads not
measured. The other 13 runs lock. ``phase_noise`` is a stretch row too, and
it is a model estimate.

The output swing at the mixer gates is plotted below for every corner from
the same run. It is lowest at the bottom of the range at ``ss_hot``, where the
tank runs in band 0 with the most capacitance.

.. image:: datasheet_swing.png
   :alt: Output swing against input frequency at each corner

Power-down
----------

With EN low, the bias cell opens the tail's drain switches, opens the input
branch of the buffer-bias mirror, lifts the mirror's PMOS gates to VDD and
pulls the buffer bias to VSS. The tail's gate line stays on the reference
diode, so while IBIAS flows it is held at its bias and the tail is back within
50 ps of EN rising. The band
bank has no DC path in either state. The ``power_down`` row is judged at
``ff_hot`` with IBIAS off, as the specification sets it, and gives 1.941 uA
in band 0. Because EN also cuts the buffer-bias mirror, the supply current
rises by only 0.18 uA if your reference keeps driving IBIAS during power-down,
but that gives 2.120 uA at ``ff_hot``, which is above 2 uA. Keep IBIAS flowing
while EN is low all the same, because wake-up needs it (see Wake-up). The sleep testbench measures the supply current of the macro alone,
with the reference fed from a source of its own, and averages it over the last
5 ns of a 20 ns transient. The three currents are in the power-down table
above.

Wake-up
-------

After EN rises, the oscillation grows from the tank's own noise and the input
pulls it into lock.

Keep IBIAS flowing while EN is low. ``wake_up`` is met only with IBIAS already
flowing when EN rises. If IBIAS starts with EN, the tail's gate line charges
from IBIAS alone and wake-up takes longer than 10 ns at ``ss_cold``,
``ss_hot`` and ``ff_hot``. The wake testbench keeps IBIAS flowing through
power-down. The ``wake_up`` row counts the time from the enable edge
until the output phase stays within 10 degrees of its final value and the
amplitude stays above 90% of it, over a 25 ns transient. The plot shows one
wake testbench run at ``tt`` and 40.32 GHz (channel 2), made by
``make datasheet`` on the same netlist as the sign-off runs.
Its legend gives the settling time of that run.

.. image:: datasheet_wake.png
   :alt: EN and the differential output during wake-up at tt, 40.32 GHz

Start-up noise source
---------------------

Transient devices in ngspice are silent, so the lock, core and wake
testbenches start the oscillator with a seeded Gaussian current across TANKP
and TANKN. The source holds each sample for 5 ps, which makes it white up to
100 GHz, and a one-sided Norton density S (in A^2/Hz) needs a standard
deviation of sqrt(S / (2 x 5 ps)). The testbenches use 3.5 uA at every corner.
That is the smallest of the corner figures below (``tt``), rounded to two
significant figures, because less noise gives the slower start and so the
harder ``wake_up`` case. The seeds are fixed.

S is the Norton noise current across the tank at the recorded free-running
frequency, from a ``.noise`` run of ``benches/blocks/noise.py --corner
CORNER`` at this revision. The run uses the schematic cells and the extracted
core. A 0 A current source across the tank is the noise input. EN is high, so
the pair sits at its operating point, and the coil, bank, varactors,
injection switch (gate at VDD through its bias resistor), buffer and mixer-gate
load are all present. For a current input, ngspice's input-referred density
is the Norton current of every device together, and it does not depend on the
admittance across the tank, so the pair's negative conductance does not enter
it. The testbench checks this with a noiseless 2 mS shunt, which moves the
figure by less than 0.001%. Each corner uses band 2 at the recorded VTUNE
nearest VDD/2.

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE (V)
     - Free-running (GHz)
     - Tail (mA)
     - EN low (pA/rtHz)
     - EN high (pA/rtHz)
     - Source sigma (uA)
   * - ``tt``
     - 0.600
     - 20.709
     - 3.75
     - 5.94
     - 11.16
     - 3.53
   * - ``ss_hot``
     - 0.540
     - 20.682
     - 3.09
     - 7.86
     - 12.49
     - 3.95
   * - ``ff_hot``
     - 0.660
     - 20.553
     - 4.57
     - 7.80
     - 13.59
     - 4.30

The running pair, buffer and bias give 60 to 72% of the noise power. With EN
low the same testbench reproduces the tank run of the lock-range testbench.
At ``tt``, band 1 and VTUNE 1.2 V it gives 1.81 uA when converted the same
way, at the tank's own resonance with the pair off.

Single runs with 4.3 uA (the largest figure) on the extracted core gave the
same wake-up at ``ss_hot`` and 38.88 GHz as the former 2.0 uA source (7.31 ns,
``benches/wake.py``) and 0.29 degrees of drift against 0.28 at ``tt`` and
40.32 GHz (``benches/lock.py``), so the choice between the corner figures moves
neither row.

Device stress
-------------

The ``oxide_stress`` row holds the largest gate-source, gate-drain and
drain-source voltage of every core and buffer device to 1.6 V, locked at 38.5
and 43.5 GHz. The models also list 1.6 V for gate-bulk and drain-bulk, and the
macro exceeds that by design on three nodes. Every terminal on TANKP, TANKN
or GATE (for example the pair's drains and gates and the switch's drain, source
and gate) swings above VDD while its bulk is grounded, so its terminal-to-bulk
voltage reaches VDD plus the single-ended swing. The sign-off lock runs put it
close to 2 V, as the bulk voltage table above shows.

This is safe for two reasons. A gate on these nodes is either inverted, so its
oxide sees the gate-channel voltage that ``oxide_stress`` already bounds, or
depleted, so the depletion layer takes part of the gate-bulk voltage. The
drain and source junctions break down far above 1.6 V. The lock testbench
prints the largest terminal-to-bulk voltage as ``bulk_v`` and no row bounds it.
The Sneld architecture (Device stress) gives the budget behind this exception,
and the Design review (R12) records how it came to be stated by node.

The crossings of transistor and passive corners, supply and temperature that
sign-off does not run are reported in Crossings (Results). At ``ss_cold_hv``
and ``ff_cold_hv`` the buffer's input devices exceed 1.6 V gate-source at
38.5, 41.0 and 43.5 GHz, and the cross-coupled pair exceeds 1.6 V at
``ff_cold_hv``.

CPU time
--------

One 15 ns lock run on the extracted core took 20 to 39 CPU seconds at
``ff_hot`` and 27 to 50 s at ``tt`` on one thread in the sign-off run of
a6ee1e7, read from the lock testbench's ``cpu_s`` with eight runs side by side.
On the machine of the fresh-clone CI run of d2fe7c7 the same run at ``ff_hot``
and 43.5 GHz took 83 to 88 CPU s. In that CI run the lock-range testbench took
1667 to 1906 CPU s and 1060 to 1226 s of wall time a corner, and each wake run
up to 541 s; sign-off gives them time-outs of 60 and 25 minutes. The ``core``
testbench on Magic's own netlist takes 125 to 251 s for 12 ns. The whole CI
run of d2fe7c7 took 20035 CPU s and 2855 s of wall time on 8 cores.

Lock-range model
----------------

``sneld/model.py`` predicts the single-band lock range and the output phase
noise. The lock-range testbench takes its parameters from block runs at the
same corner and setting as its own edge search: a free-running transient
(frequency and swing), the tank's ``.ac`` and ``.noise`` with the pair and
buffer off (loss, Q and noise current), a locked transient at twice the
free-running frequency (the locked swing) and 104 short runs with the tank
held at the free-running frequency. Two sources in series hold the tank's
differential swing and leave its common mode free. They are run at six swings
from 0.2 to 1.2 times the locked one, with the input at 16 phases and at
rest, and at 2% either side of the free-running frequency, which gives the
tank's large-signal capacitance from its susceptance slope.

At each input phase the model takes the swing at which the held tank's
in-phase current balances, so that the pair just supplies what the tank and
switch draw, and the output frequency at which the tank's detuning carries
the quadrature current there. The lowest and highest of those frequencies are
the lock edges, and the lock-range testbench brackets its search at each
predicted edge plus and minus 0.2 GHz. Adler's equation with the injected 2f
conductance g2 (largest less smallest quadrature current at the locked swing,
over the swing) is printed beside it as ``adler_ghz``. It overstates the
range, because the input pulls the swing as well as the phase, and at the
edges the swing has fallen to about 0.7 of its locked value. The Failures
page (Lock-range model) and the model agreement attempts give the details.

The phase noise is an estimate, since transient devices in ngspice are silent.
The free-running oscillator's noise at 1 MHz comes from the tank's noise
current in Leeson's form, L = i^2 / (4 C^2 V^2 dw^2), without flicker and
without the pair's own channel noise. The locked output follows half the
input's phase through a first-order low pass whose corner is the one-sided
output lock range, and outside it the oscillator's own noise returns. For an
input of -100 dBc/Hz at 1 MHz the output is -106.02 dBc/Hz, within 0.01 dB of
the input less 6 dB at every corner, because 1 MHz lies far inside the lock
range.

.. include:: datasheet_model.rst

The plot gives the lock range against the injection at the switch gate at
``tt``. The filled points come from the lock-range testbench with the source
EMF at 0.5, 0.75 and 1 of the recorded one, which put 200, 300 and 400 mV on
the gate at the centre of the range. ``make datasheet`` runs the first two on
a6ee1e7, and their gate check is left out because no row judges them. The open
points come from the sign-off run at the other corners. Below 400 mV the model
overstates the range more: 1.08 against 0.88 GHz at 200 mV (22.7%) and 1.77
against 1.57 GHz at 300 mV (12.7%), against 8.2% at 400 mV. The model is
therefore held to the specification's 15% only at the 400 mV that the macro is
specified for, and you should not use it to judge a weaker drive.

.. image:: datasheet_lockrange.png
   :alt: Lock range against injection, model and transistors

Planted faults
--------------

Sign-off applies each planted fault to a copy of the design and must see the
named check fail. A fault that passes would show that the check cannot catch
it.

.. list-table::
   :header-rows: 1
   :widths: 18 50 16 16

   * - Fault
     - Change
     - Run
     - Must fail
   * - ``sleep_pulldown``
     - The BBIAS pull-down is gated by EN instead of ENB, so it is off in
       power-down. BBIAS floats up on leakage and the buffer pair conducts.
     - sneld sign-off
     - ``power_down`` at ``ff_hot``
   * - ``band_capacitor``
     - The band bank's unit MIM is entered as 7.45 by 4.75 um instead of 4.75
       um square, in the schematic and the layout script alike, so LVS still
       matches. Each unit grows from about 34 to 53 fF. Free-running runs of
       the patched copy at the recorded ``tt`` settings put the output 1.63,
       1.32, 0.93 and 0.43 GHz lower on channels 1 to 4, and the lock
       testbench sees channels 1 to 3 drift by 3302, 2383 and 1282 degrees.
       The lock-range testbench on the patched copy prints ``free_ghz`` of
       19.113 GHz where the clean core gives 20.504 GHz (band 1, VTUNE
       1.2 V), and then stops at its gate check, because the recorded EMF
       puts 427.5 mV on the gate at the moved frequency.
     - sneld sign-off, after ``make extract``
     - ``lock_channels_typical``
   * - ``core_tank_via``
     - The TopVia2 that joins each TANKN-side bank MIM's top plate to the
       TANKN line is left out, so the three top plates are open.
     - core sign-off, after ``make layout``
     - LVS
   * - ``input_bias_short``
     - The input network's gate bias resistor is drawn 3.25 um long instead
       of 3.75 um, one square short, in the layout script only.
     - input sign-off, after ``make layout-input``
     - LVS
