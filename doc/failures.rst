Design failures
===============

This page lists the faults that Sneld's cells and testbenches showed during
design, with what was seen, its cause and the fix now in place. If you change a
cell or a testbench and see one of these symptoms again, the entry tells you
where to look. Every number here comes from schematic simulation, in the
testbench or run named in its entry.

Coil and tank
-------------

**Coil halves in the same sense.** In the tank admittance run (``.ac`` at tt)
the tank resonated above 30 GHz, and its differential conductance at 20 GHz was
+11 mS, so the oscillator never started. The first coil model wrote both
coupled halves in the same orientation from TANKP and TANKN, so the mutual
inductance subtracted for differential current and gave 133 pH instead of
400 pH. The second half's nodes are now reversed (``lhalfn`` in
``ip/sneld_coil.sp``) so that differential currents add.

**Tank above the tuning span.** With the coil at 400 pH, the free-running
transients at tt ran from 19.8 GHz (band 0, VTUNE 0.15 V) to 24.1 GHz (band 3,
VTUNE 1.2 V), above the 18.9 to 22.2 GHz span that the typical corner needs.
The coil was raised to 450 pH, the top of its allowed range, and a 28 fF MIM
from each tank node to ground was added, which gave 18.81 to 22.44 GHz. The
60 um injection switch later brought about as much capacitance of its own, so
the centring MIMs were removed. The tuning sweep at tt now spans 18.81 to
22.54 GHz (``tune/tt.csv``). Note that the coil has no room left to grow, so a
later shift down must come from capacitance.

Tuning cell
-----------

**Bank switch gate-drain stress.** The tuning stress testbench
(``benches/blocks/tuning_stress.sp``) showed 1.66 V on the gate-drain of an off
bank switch when its floating nodes were biased from the band bit at full VDD
and the coupled tank swing peaked. The off level now comes from a small source
follower on the band bit (``xfollow0``, ``xfollow1``), one body-affected NMOS
drop below it. A sink on the inverted bit pulls the node low when the switch is
on, and no band state has a DC path.

**Flat varactor Q.** With the standard device model (``rfmode=0``), the tuning
testbench (``benches/blocks/tuning.sp``) gave the varactor a Q of 48 at every
VTUNE, which is not physical. That mode leaves out the gate and bulk
resistances and the non-quasi-static charge. Every varactor and bank switch
uses ``rfmode=1``.

**Low Q of a wide varactor.** A single wide varactor per side had a Q of only 5
to 7 in the same testbench. Each side is now thirteen 1 um instances, because
the RF model gives every instance its own gate resistance and the resistances
then appear in parallel.

**Node name clash.** An internal node named ``b0`` would have merged with the
port B0, because ngspice names are not case-sensitive. The internal nodes are
named ``g0`` and ``bias0`` (and likewise for band 1).

Tuning testbench
----------------

**Parameter named floor.** A parameter named ``floor`` clashed with ngspice's
``floor()`` function, which the band bit expressions use. It is now ``vfloor``.

**Vector named c.** A control vector named ``c`` was read as the speed of light
in the ``.control`` block. It is now ``capacitance``.

Output buffer
-------------

**Miller loading of the tank.** The buffer testbench
(``benches/blocks/buffer.sp``) showed each tank node loaded by about 1.2 kohm.
The common-source stage's gate-drain capacitance, multiplied by its gain,
reached the tank through the coupling MIM. Cross neutralisation capacitors of
7 fF from each gate to the opposite drain (``xneutp``, ``xneutn`` in
``ip/sneld_buffer.sp``) cancel it.

**Swing lost in the drawn buffer.** The first drawn buffer gave 292.0 mV at
the mixer gates at ``ss_hot`` in its own configuration's sign-off run, where
its schematic gives 393.9 mV from the same drive. Its extraction holds about 6 fF
from each gate to its own drain and 10.5 fF from each gate to VSS, mostly
between the 28 fingers' contact strips and gate risers and on the coupling MIM's
bottom plate. The larger gate capacitance also reaches the tank through the
133 fF coupling MIM: a one-off ``.ac`` run at ``ss_hot`` and 20.5 GHz gives 39.5 fF and
1.67 kohm on each tank node, against 27.3 fF and 2.98 kohm for the schematic.
That is far more than the 2 fF that band 3's top at ``ff_hot`` can give. The
amplifier and its coupling need a redesign, so that first cut was taken out of
the tree again (it is kept on the branch ``buffer-layout``). The runs that were
tried are in the buffer swing attempts.

**Ideal elements refused by LVS.** Sign-off's LVS refuses a schematic that
holds an ideal element, so the estimated wire loads went from
``ip/sneld_buffer.sp`` and ``ip/sneld_input.sp`` when those blocks were drawn.
With the macro still simulating both schematics, the switch gate rose about 3%
at the recorded EMFs, and the CI run of e2aee17 failed: the lock-range
testbench's edge runs at ``tt`` and ``ss_cold`` reached 421.9 and 427.4 mV on
the gate, more than 5% off 400 mV, and the planted band-capacitor fault stopped
on the same check instead of failing its row. With the input's 5 fF back
beside the macro's instance, the CI run of 96d8b5a still failed
``model_agreement`` at ``ss_cold`` (15.11% against 15%), because the model's
held-tank testbench instantiates the input network on its own and had lost the
estimate. The input's pad-side estimate now stands beside every instance of the
input network (``ip/sneld.sp`` and the held-tank, tank and tank-loss
testbenches), and the buffer keeps its schematic with its estimates until it is
drawn again, so the macro's testbenches see the same netlists as before. When the
buffer was drawn again, its output estimates moved beside the macro's buffer
instance and its gate estimates went.

**Wide fingers draw more current.** Redrawn as 12 fingers of 1.75 um (21 um),
the buffer drew 12% more supply current in its swing testbench (3.376 against
3.106 mA for buffer and bias), because a wide finger carries more current per
micron than a 0.75 um one at the same BBIAS. The pair is now 18.6 um.

**Gate riser shorted to the drain.** With 12 fingers the drain stubs sit about
2.2 um apart, and three-cut gate risers (1.11 um wide) between them merged with
the stubs, so LVS found the gates on OUTP and OUTN. The risers have two cuts,
which leaves about 0.4 um.

**Load tap on one cut.** The Via2 row that joins the load to the output track
was placed with a fixed stub half-width, and once the stubs moved closer it held
one cut (20 ohm at high values). It is now sized from the drawn stub, and the
drain path fell from 14.0 to 9.5 ohm (30.1 to 20.1 ohm high).

**Notched TopMetal1 strap.** The strap to the neutralisation MIM's top plate was
drawn for a 1.95 um plate and left notches that broke TM1.a on the 2.2 um
plate. It is now sized from the plate.

**Drawn buffer over the tank's budget.** The redesigned buffer meets its swing
row at every corner, but loads each tank node with 33.75 fF at ``ss_hot``
against the 28.3 fF that the tank can give (``signoff run signoff/buffer.toml``
on b91d241). Its gate node keeps 6.3 fF to VSS and 2.2 fF to its own drain
behind the 133 fF coupling MIM. The macro keeps the buffer's schematic, and the row is pending
with its attempts in the buffer swing attempts.

Input network
-------------

**Gain lost to the MIM's plates.** The drawn input network gives 5.4% less
gate amplitude per volt of EMF than the schematic at every corner (0.946 of it,
``signoff run signoff/input.toml``). The extraction puts about 9.2 fF from GATE
and 4.0 fF from INP to VSS, mostly the plates' own capacitance to the
substrate, where the schematic held 5 fF on INP alone. Behind 50 ohm at
43.5 GHz each femtofarad costs about 0.65% of gain on either plate, so
swapping the plates does not help, and 864 fF is already near the best
coupling.

**Recorded EMFs off the drawn network.** With the drawn input network's
extraction in the macro's testbenches, the lock-range testbench at ``ss_hot``
stopped on its own check: the recorded EMF gave 375.3 mV on the gate at the low
edge, 6.2% off 400 mV. The settings in ``tune/`` were recorded with the
schematic network. ``make tune`` recorded them again on the extracted network.

Drawn part of the macro
-----------------------

**Dense cut arrays.** The first assembly spaced Via2 to Via4 at 0.22 um in
large arrays, and DRC failed V2.b to V4.b1. The kit asks for 0.29 um once an
array is larger than 3 by 3, so ``layout/sneld.py`` uses that pitch in both
directions there.

**Overlapping cut grids.** Two cut arrays drawn in overlapping windows on the
TAIL feed broke the spacing rules. One Via1 row now sits on the pair's 0.4 um
bar with one stack above it, and each array fills only the overlap of its two
metal pads. A Via3 array on the bias's VSS track also landed on the bias's own
Via3 grid (V3.a and V3.b, 144 errors), so that stack starts at Metal4, which
the bias already joins to its Metal3 track.

**IBIAS and a shared cell name.** An IBIAS drop on Metal4 would have shorted
to the bias's Metal4 VSS bar, so it drops on Metal5. The core's VTUNE decap
subcell is named ``sneld_decap`` like the decap cell, so the script renames it
when it reads the core in.

**Oscillator dead behind the first buffer.** With the first drawn buffer in
place, the whole extraction did not oscillate at ``tt`` (239 mV of tank against
1294 mV on separate cells). That buffer's extraction holds 6.8 fF from each
output to its own gate, which its 5.7 fF crossed MIMs did not cancel. With
those two capacitors deleted from a copy, the tank came back. The redesigned
buffer balances its neutralisation against its drawn coupling.

**BBIAS shorted to VDD.** The redesigned buffer has its BBIAS track below its
VDD track, where the first cut had it above, and the BBIAS drop crossed the VDD
run on Metal4 (LVS found BBIAS on VDD). BBIAS now drops at the left end of its
track, clear of the VDD run, and the VDD stack takes the whole VDD track, which
brought that feed from 6.8 to 2.8 ohm.

**Band top and swing lost on the whole extraction.** One-off free-running runs
of the lock testbench on the whole drawn part's extraction, with the coil model
unchanged, show what the separate cells hide. At ``ff_hot`` band 3 reaches
21.371 GHz at full VTUNE, against the 21.75 GHz that 43.5 GHz needs. At
``ss_hot`` band 0 (VTUNE 0.135 V) runs at 18.361 GHz with 481 mV of
differential swing, against 18.755 GHz and 561 mV on separate cells with the
buffer's schematic. The drawn buffer alone takes it to 18.524 GHz and 506 mV.
Putting the core's own values back on the tank's coupling to TAIL (5.1 against
3.2 fF a side, from the TAIL feed between the tank lines) and to GATE (2.7
against 1.5 fF on TANKP) gives 18.41 and 18.38 GHz.

**Whole extraction with a re-centred coil.** On the branch
``whole-extraction``, ``signoff/sneld.toml`` lists the drawn part as its one
leaf, the coil model takes the tank lines' and leads' inductance (25 pH a side)
and is re-centred to 416 pH with them, and ``make tune`` records the settings
on that netlist. Band 3 at ``ff_hot`` then reaches 21.920 GHz and band 0 starts
at 19.140 GHz there. In the sign-off run of be2a1af on that branch, 13 of the
15 rows are met at every corner on the whole extraction: ``output_swing``
315.2 mV and 308.1 mV under mismatch at ``ss_hot`` and 38.5 GHz, ``wake_up``
4.39 ns, ``power`` 11.15 mW, and a lock range of 1.31 GHz at ``ss_hot`` and
2.51 GHz at ``ff_hot``. The lock-range testbench stopped at ``tt`` and
``ss_cold``, because at the low edge the gate carried 379.0 and 367.1 mV,
5.3% and 8.2% off 400 mV, where separate cells gave 390 and 387 mV. So
``lock_range`` and ``model_agreement`` have no figure there. A first attempt
narrowed the TAIL feed, which ran 8 um wide on TopMetal2 between the tank lines
and landed 2.6 um from the GATE stack with 1.05 fF to GATE. At 3 um, with its
landing lifted above the pair's bar, it gives 0.58 fF, yet the edges gave the
same gate amplitude, so the cause lies elsewhere (GATE carries 20.7 fF to VSS
on the whole extraction against 13.9 fF on separate cells, and 2.7 fF to
TANKP). The macro's testbenches stay on separate cells in the tree until that
is found.

**Gap between bands 2 and 3 at ss_cold.** Recorded again on the whole
extraction with the narrower TAIL feed, the ``ss_cold`` sweep left 42.0 GHz
without a setting: band 2 ended at 20.911 GHz and band 3 began at 21.062 GHz
(VTUNE 0.135 V), 62 MHz from the target, beyond the 50 MHz that a band end may
be from it. The sweep stepped VTUNE from VDD/8, although the usable span
reaches down to the stress floor. On the branch ``make tune`` adds a point at
VDD/16, where band 3 starts at 21.025 GHz, and 42.0 GHz takes that end.

**Separate-cell settings on the whole drawn part at ss_hot.** The settings in
``tune/`` were recorded on separate cells with the buffer's schematic, and the
whole drawn part runs lower. Driven as ``ip/sneld.sp`` instantiates it, with
each point's band and VTUNE from ``tune/ss_hot.csv``, the whole extraction
failed to lock at ``ss_hot`` at every point of the band but 41.5, 43.0 and
43.5 GHz, and the mixer-gate swing was under 300 mV at every point but
41.5 GHz. The documents had said that every macro row was met, which holds on
separate cells only. They now name the misses, and ``whole_extraction`` in
``signoff/pending`` lists them until the settings are recorded on the whole
extraction.

**IBIAS switched on with EN.** The wake testbench keeps IBIAS flowing through
power-down, as the bias was designed for (R26). With IBIAS stepped on together
with EN, the tail's gate line charges from IBIAS alone, and wake-up took
longer than 10 ns at ``ss_cold``, ``ss_hot`` and ``ff_hot``. No document said
that IBIAS must already flow. The datasheet now states it in its port table,
Wake-up and Power-down sections, and ``wake_up_ibias_with_en`` in
``signoff/pending`` keeps the case.

**Crossing figures older than the buffer.** ``doc/crossings.rst`` still gave
the crossing run made before the input network was drawn and the buffer took
its gates from the tank. On the current whole drawn part the buffer's input
devices exceed 1.6 V gate-source at ``ss_cold_hv`` and ``ff_cold_hv``, and
``ss_bcs`` fails to lock at 43.5 GHz. The page now says which cells its table
describes and names both cases, which stay in ``signoff/pending``.

**Datasheet generator stopped on the wired testbench.** ``make datasheet``
exited with a KeyError on ``lock_wired``, because ``output_swing_wired`` takes
its figure from a testbench that ``doc/datasheet.py`` did not name, so the
datasheet's tables had stayed at an older run. The generator now names that
testbench, and the tables come from the sign-off runs of a6ee1e7.

Bias
----

**Charge-limited wake-up.** In the wake-up transient of the bias testbench
(``benches/blocks/bias.sp``), the tail gate line stayed away from its final
value well past the 4 ns that the wake-up budget gives the bias. The buffer
gates' bias network, about 0.5 pF, was charged from the reference diode and
held the tail line with it. The buffer bias (BBIAS) now has a diode of its own,
fed by a PMOS mirror that runs while EN is low.

**Slow PMOS mirror.** In the same testbench the PMOS mirror was slow to start
when EN rose. It now follows IBIAS and is not switched by EN, so it is already
running when EN rises. While EN is low its output flows into the BBIAS
pull-down. Note that this current is drawn in power-down whenever
IBIAS is present, and the power-down limit is set with IBIAS off.

Lock testbench
--------------

**CPU time over the ceiling.** A 15 ns lock run took 107 CPU seconds with
reltol 1e-4 and noise samples every 2 ps, over the 90 s ceiling in the Sneld
architecture (CPU budget). A 4 ns free-running run with reltol 1e-3, a 1 ps
step ceiling and 5 ps noise samples took 11.6 CPU seconds against 29.9 s, and
its frequency moved by 0.2%. A 2 ps ceiling moved it by 1.1% and was not taken.
``benches/lock.sp`` runs with reltol 1e-3, the 1 ps ceiling and 5 ps samples.

**Bench files written over the sign-off header.** Under ``signoff`` the first
lock runs crashed ngspice (exit -11). The bench wrote its own
``header.spice`` into the run folder, which is the very file that
``$SIGNOFF_HEADER`` names, so the header included itself. The bench now writes
``corner.spice`` and ``netlist.spice``, which include the sign-off files.

**Unlocked output faster than half the input.** In the lockrange testbench at
40.575 GHz the output ran at 20.4745 GHz, and the lock detector stopped with
"input crossings end inside the window" instead of giving a drift. The
bisection counts exactly this case as unlocked (``outrun`` in
``sneld/edges.py``) when the transient reached its stop time and has enough
cycles. Every other detector error still fails the testbench.

**Lock-range runs over their time-out in CI.** On the CI host of d2fe7c7 the
lockrange runs at ``tt``, ``ss_cold`` and ``ff_hot`` had not finished after
their 25-minute time-out, so the lock range and model agreement rows had no
figure and sign-off failed. A run makes about 117 ngspice runs, up to four at once,
and the four corners share the machine with the wake runs. In the fresh-clone
run of d2fe7c7 they took 1060 to 1226 s (1667 to 1906 CPU s), where the
time-out had been set when one lock run took 20 to 39 CPU s against 83 to 88 s
now. The wake runs took up to 541 s against 10 minutes. The time-outs in the
sneld sign-off file are now 60 minutes for lockrange and 25 for wake, about
three times the longest run seen; the runs within them stay bounded by count.

Power-down testbench
--------------------

**Slow power-down run.** With reltol 1e-4 the 20 ns power-down transient took
11.5 CPU minutes for the same current to four digits. It runs with reltol 1e-3.

Injection
---------

**Lock range too narrow.** The first switch, 10 um wide, locked over only
0.37 GHz of input at ``tt`` against 1.0 GHz (lockrange testbench, band 2,
VTUNE 0.45 V, schematic). Its phase-controlled 2f conductance is far below the
budget. The switch is now 60 um wide. Each attempt is kept in
``doc/attempts/lock_range.rst``.

**Gate drive limited by the source.** With a wide switch the gate sees only
0.6 to 0.7 of the source EMF, because the 50 ohm source works against the
switch's gate capacitance (about 90 fF at 60 um), and a larger coupling MIM
does not help. The EMF for 400 mV at the gate is recorded for each frequency
by ``make tune``, so you must drive INP with the EMF from the settings file.

Start-up
--------

**Weak start at ss_hot, band 0.** The free-running tank at ``ss_hot``, band 0
and VTUNE 0.54 V settled at 342.6 mV differential, below the 400 mV that the
buffer needs (core testbench, schematic). Loss and the pair's negative
conductance were within 8% of each other. The coil at 125 C made 73% of the
loss, and the bank switches' on-resistance, the 0.2 um varactor gates, the
buffer load and a 3.1 mA tail did the rest (tank-loss block testbench,
``benches/blocks/tankloss.py``). The varactor gates are now 0.15 um long and
1.4 um wide, which halves their loss, and the bank switches are 36 um wide.
The swing there is now 440.3 mV, with the tail unchanged. A bigger pair or
64 um bank switches gave more margin but pulled the top of band 3 down by 0.85
to 1 GHz.

**Tuning points read before they settled.** The first ``make tune`` read the
free-running frequency after 4 ns, while the weakest points were still
growing. A point now counts only when its swing over the last 1 ns agrees with
the 1 ns before within 2%, after 12 ns, and a refused point is never
interpolated through.

Bias
----

**Tail gate pulled down on wake.** With the tail cut at its source, the source
floats up to about 0.2 V below the gate line while asleep. Closing the switch
pulled the gate line from 0.633 to 0.433 V through the tail's gate-source
capacitance, and the tail reached 82% of its current 3.5 ns after EN (bias
alone at ``ss_hot``, TAIL held at 0.30 V). The tail is now cut at its drain, so
its source stays grounded and its gate line at bias, and the current is back
within 50 ps.

**Pair over-stressed in band 3 when cold at high supply.** The 48 times mirror
put 1.677 V across the pair at ``ss_cold_hv`` and 43.5 GHz (``lock``
testbench), because the mirror gives 4.6 mA there against 3.7 mA at
``ss_hot``. A quarter of the tail now turns off in band 3, which brings it to
1.497 V.

**Supply thief on a threshold slope.** An NMOS beside the reference diode with
its gate on a fraction of VDD, meant to take tail current away at high supply,
left 1.27 mA at tt and under 1 uA at ``ff_cold_hv`` when its gate moved from
0.40 to 0.44 of VDD (bias alone, DC). It was dropped, see the swing attempts.

**Power-down leakage through the drain switches.** With 225 and 75 um drain
switches, the sleep testbench drew 2.28 uA at ``ff_hot`` against 2 uA. Each um
of a 0.13 um NMOS with its gate at 0 V leaks about 7 nA at 125 C and 1 V
(``ff``), and the tail below the switch stacks with it only weakly. A longer
switch leaked more per um. The switches are now 108 and 36 um, which gives
1.71 uA (``signoff sim signoff/sneld.toml sleep --corner ff_hot``, extracted
core and bias) and leaves the tail 60 mV of drop at ``ss_hot``.

**Band 3's stress floor at -40 C and 1.32 V.** With the larger swing, the
lowest band-3 VTUNE points at ``ss_cold_hv`` fall below the varactor's stress
floor, and 42.0 GHz lies between band 2's top (20.863 GHz) and band 3's lowest
usable point (21.150 GHz) there (``make tune``). It stays pending.

Core layout
-----------

**Latch-up spacing.** KLayout DRC found 19 LU.b errors, because N+ active near
the axis was more than 20 um from a substrate tie. Substrate taps now sit
every 10 um along each VSS bar.

**Metal2 spacing at the pair.** In a two-finger pair unit the drain bar ended
at the middle strip, so its connection landed 0.38 um from the gate's (M2.b).
The drain bar is extended by 1 um. Vertical connections of 0.3 um on 0.4 um
via pads also left notches narrower than 0.21 um, so they are 0.4 um wide.

**Ideal capacitors in LVS.** LVS refuses ideal elements, so the wire-load
estimates in the pair, switch and core schematics were removed. The core's
extraction replaces them.

**Split varactors.** Neighbouring varactors' source and drain bars did not
overlap, so LVS found each with floating terminals. The bars now reach one
pitch plus 0.1 um.

**Dummies counted as devices.** Pair dummies with their gate on VSS were
reported as extra devices. Their gate, source and drain all tie to TAIL.

**Varactor halves joined on the axis.** The two halves' VTUNE connections met
on the axis and broke V2.b. The lower bars now join across the axis with one
connection.

**Testbench module name.** ``benches/lock.py`` shadows the package module
``sneld.lock`` when both are imported, so the core testbench imports the
detector as ``sneld.lock as detector``.

**Tank wiring four times the estimate.** The first drawn core put 52.8 and
53.5 fF of wiring on TANKP and TANKN, 19.9 fF of it between them, against the
11 fF a node that the schematic had assumed (``signoff extract``). Its
extraction ran from 18.14 to 20.66 GHz at ``tt``, short of the band, and
``ss_hot`` band 0 settled at 327 mV. The tank lines now drop onto each device
from the top metal, VTUNE runs under the varactors and the pair's tracks are
spaced out, and the switch is drawn in 2 um fingers, which gives 34.6 and
36.0 fF (10.0 fF between the nodes). The rest of the lost span was taken back
by a smaller buffer load, a 44 um switch and a 435 pH coil, which together
brought ``ss_hot`` band 0 to 429 mV (core testbench, extracted).

**Merged fingers change the RF model.** Written as one instance with ng
fingers, the extracted varactor gave 26.8 fF at 20 GHz where its 13 separate
fingers gave 38.9 fF, because the kit's RF model then puts its gate resistance
on the whole device. ``layout/fingers.py`` now writes each device as one finger
with m copies, which gives the same admittance as the finger-by-finger netlist
and runs about four times faster.

**Gap between bands at ss_hot.** At ``ss_hot`` band 1 tops out at 20.247 GHz
and band 2 starts at 20.269 GHz, so 40.5 GHz of input fell between them and
``make tune`` recorded nothing. A target within 50 MHz of a band's usable end
now takes that end, which is a tenth of the half lock range.

**Single cuts on every tank path.** The released core reached the tank lines
through one cut a level: about 88 ohm a side on the switch at the kit's
high-resistance values, 30 to 40 ohm on the bank units and the pair, and the
capacitance-only extraction showed none of it. With those values in a copy of
the extraction ``ss_hot`` stops oscillating (R23). ``layout/core.py`` now books
every contact, cut and square of each tank path and prints the table, and each
single cut on a tank path is a 3 by 3 array. The wired copy of the extraction
(``benches/blocks/wires.py``) puts the table's values back in for a run.

**Cut arrays bought with tank capacitance.** Plates that met the resistance
budgets added 15 to 50 fF of differential tank capacitance (extraction), and
band 0 at ``ss_hot`` fell from 428 mV to 309 mV or stopped, because the
parallel resistance of the tank at a given frequency and coil Q falls with its
capacitance. The kept layout adds 2.2 fF, and the budgets stay listed as
missed until the core has more swing at ``ss_hot``. The three attempts are in
``doc/attempts/tank_paths.rst``.

**Magic's pin shapes hide coupling.** Magic run by hand on the layout as
written gave 19 fF from TANKP to TANKN where sign-off gave 50 fF, because the
PCells' Metal1 pin shapes (datatype 2) are read as extra conductors. Sign-off
drops them, and every capacitance quoted here comes from its extraction or
from a hand run with them dropped.

**TopVia2 crowding at the TANKN line.** The switch's TANKN landing and the
varactor track's landing, 3.6 um apart under the TANKN line, broke TV2.b and
then TM2.b. The switch sits 1 um higher and the two TopMetal pads are joined
into one.

**Two layout runs at once.** The CI run of 09ba63b failed the fault
``sleep_pulldown`` because its build stopped in ``layout/bias.py``. The
sign-off builds its fault copies side by side, and on import the kit's PCell
library writes a preprocessed module to one fixed name in the system's temp
folder, then removes it. The second run found the file already gone. The layout
scripts now give the library a private temp folder of their own, and three
runs at once each drew their cell.

**Wide-line spacing.** Each bank switch's TANKP-side Metal1 riser, 2.4 um wide,
stood 0.2 um from the switch's first source strip over a 2.4 um run, where M1.e
asks 0.22 um beside a line wider than 0.3 um. The sign-off run's DRC passed
the core with these three notches. The riser now keeps 0.25 um, as the
TANKN-side riser does. In the drawn part the TANKP switch landing's Metal5
stood 0.21 um from the GATE run (M5.e asks 0.24 um), and the landing's upper
levels now sit 1.25 um toward the switch, so 0.26 um is left. The decap's
VDD rail on TopMetal2 stood 2.7 um from the VSS strips over 87 um, where
TM2.bR asks 5 um beside lines wider than 5 um over more than 50 um. The rail
is now inset 3.8 um from each plate edge. ``layout/spacing.py`` applies these
rules to every drawn cell and to the drawn part in ``make test``.

Lock-range model
----------------

**Plain Adler overstates the lock range.** With g2 read as the plan defines it
(largest less smallest quadrature current over 16 input phases, tank held at
the locked swing), Adler's equation gave two to three times the range that
the lock testbench found, and at ``tt`` and ``ss_cold`` its injection ratio
passed 1. The switch's current over the input's phase traces an ellipse whose
in-phase axis is about twice its quadrature axis, so at most phases the input
loads the tank more than the pair can supply, and the swing falls before the
edge. The model now keeps the swing free: at each phase it takes the swing at
which the held tank's in-phase current balances and the detuning that carries
its quadrature current there (``sneld.model.balanced_range``). g2 is still
printed by the lock-range testbench.

**Held input phase charged the coupling MIM.** A SIN source with a phase starts
at its first value, so the operating point charged the input's 864 fF MIM to
it, and GATE sat up to 0.45 V off VDD through the 1.5 ns held-tank run (time
constant 1.7 ns). The input in ``benches/held.sp`` is now a behavioural source
that is zero at the operating point and steps onto its phase at t = 0, so GATE
starts at its mean (1.078 V against 1.075 V in the locked transient at
``ss_cold``).

**Held common mode.** With each tank node held by a grounded source the
common mode stayed at VDD, and no input phase balanced at the 1.2 V swing that
the locked transient keeps at ``tt``, so the model gave 43% less range than the
transistors. The tank is now held by two sources in series, which fix its
differential swing and leave the common mode to the coil and the pair.

**Tank capacitance from the coil.** Taking C from the ``.ac`` run's inductance
and the free-running frequency left the model 14 to 18% above the transistors
at ``tt`` and ``ss_cold``. The capacitance now comes from the slope of the
resting held tank's quadrature current at 2% either side of the free-running
frequency, which includes the pair's and varactor's large-signal share and
reads 1 to 3% higher. Each attempt is kept in
``doc/attempts/model_agreement.rst``.

**Injection sweep stopped at the gate check.** ``make datasheet`` runs the
lock-range testbench at 0.5 of the recorded EMF, and its high-edge search
stopped at 212.7 mV on the gate against 200 mV, more than the 5% that the
400 mV rows allow. The EMF is recorded at 41 GHz, and at a weaker drive the
gate amplitude moves more across the range. A scaled EMF is now a sweep that
no row judges, so the testbench skips the gate check for it and reports the
gate amplitude at the centre. At the recorded EMF the check is unchanged.

Start-up with wiring
--------------------

**A merged netlist given to the core's own extraction.** Once
``signoff/core.toml`` named the merged netlist as the core's extraction,
``signoff extract signoff/core.toml`` copied that file instead of writing
Magic's netlist, so ``make extract`` merged an already merged netlist and
stopped on its first device line (and in a clean build the file did not exist
yet). The configuration now takes the merged netlist from the variable
``fingers``, which ``make extract`` empties, as the bias's configuration does.

**Buffer probes after the buffer's redesign.** Once the buffer's pair took its
gates straight from the tank, the core and lock testbenches stopped on a
missing vector ``xbuffer.gatep``, which they saved for the stress figure. The
stress list now pairs the tank nodes with the buffer's outputs and its common
source (``v(xdut.xdrawn.xbuffer.source)``).

**Shared cut arrays changed other cells.** Larger landing arrays drawn by the
core's ``stack_array`` also changed the buffer, which imports the core's
drawing class, and the buffer's LVS failed. The larger arrays are now asked
for by the core alone (``landing=``), and the other cells draw what they drew
before.

**GATE shorted to TANKP in the drawn part.** The switch's enlarged Metal5
landing pad touched the macro's GATE run on Metal5, 1 um above the TANKP
landing. The switch's landings from Metal4 up now sit 1.2 um toward the
switch.

**The planted switch fault no longer caught.** With the larger switch landing,
``tests/faults/switch_single_cut.patch`` took the switch to 10.7 ohm, under the
recorded best of 12.2 ohm, so ``tests/test_paths.py`` would have passed it.
``SWITCH_LANDING`` now sets the whole switch landing, and with the patch the
switch reads 38 ohm and the test fails.

**Wider tail units against the band-3 limit.** Tail unit fingers of 4 um gave
4.156 mA in band 3 at ``ff_hot`` against the bias row's 4.1 mA, because the
wider tail comes closer to its full ratio at that corner's 0.5 V drain. The
units stop at 3 um. Wider units also raise the sleep current, from 1.714 to
1.906 uA at 3 um.

**Buffer MIM under the least area.** A 1.14 um neutralisation MIM failed MIM.f
(1.2996 um2 against the kit's 1.30 um2). It is 1.15 um.

**Buffer gate-source stress.** With its gates on the tank, the buffer's pair
runs in triode at the tank's peak, so its common source follows the drain down
and the gate-source voltage reached 1.632 V at ``tt`` and 43.5 GHz (sneld
sign-off). The tail went from 60 to 54 um and the loads from 360 to 280 ohm,
which keeps the drain higher. The lock testbench then gives 1.544 V there,
and the buffer's own row still holds at ``ss_hot`` (320.0 mV).

**Antenna diode on EN stalled the wake testbench.** With the kit's antenna
diode on EN, every wake run stopped at sign-off's time-out: 4 ns of transient
took more than 10 minutes against 9 s without that diode, since EN is the one
protected net that switches during a run. EN passes the antenna rules without
a diode, so only B1 and B0 keep theirs.

**Via1 cuts drawn twice in the drawn part.** Once the core strapped the pair's
source bar on Metal2 with its own Via1 row, the drawn part's TAIL landing put a
second Via1 row over the same bar at another pitch, and the drawn part failed
V1.a and V1.b at the core's axis. The landing now meets the core's Metal2
strap directly.
