Sneld held-tank bench

* include
* The driver writes corner.spice, netlist.spice (leaf cells), top.spice (levels above
* them) and setting.spice (band, vtune, emf, flo, amplitude, phase, stop).
.include corner.spice
.include netlist.spice
.include top.spice
.include setting.spice

* parameters
.param tstep=1p

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias {iref}
ven en 0 {vdd}

* band and tuning controls
vb1 b1 0 {vdd*floor(band/2)}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vdac dac 0 {vtune}
rdac dac vtune 1k

* held tank
* Two sources in series across the tank hold its differential swing at flo/2 and leave
* its common mode free, as the coil and pair set it. The current through them is what
* every block on the tank draws differentially, so the oscillator's balance and the
* switch's pull can be read from it at each input phase.
vtankp tankp middle dc 0 sin(0 {amplitude/2} {flo/2} 0 0 0)
vtankn middle tankn dc 0 sin(0 {amplitude/2} {flo/2} 0 0 0)

* first LO through 50 ohm
* The source is zero at the operating point and steps onto its phase at t = 0, so the
* input's coupling MIM starts charged to the mean of the wave. A SIN source with a phase
* would charge it to its first value, which leaves GATE up to 0.45 V off VDD for ns.
blo emf 0 v = {emf} * sin(2 * pi * {flo} * time + {phase} * pi / 180) * (time > 0 ? 1 : 0)
rsource emf inp 50

* DUT
xcoil tankp tankn vdd 0 sneld_coil
xcore tankp tankn tail gate vtune b1 b0 vdd 0 sneld_core
xinput inp gate vdd 0 sneld_input
xbias ibias en b1 b0 tail bbias vdd 0 sneld_bias
xbuffer tankp tankn bbias outp outn vdd 0 sneld_buffer

* mixer-gate load
vmid mid 0 {vdd/2}
xmixcapp outp mgp cap_cmim w=11.55u l=11.55u
xmixcapn outn mgn cap_cmim w=11.55u l=11.55u
cmixgatep mgp 0 30f
cmixgaten mgn 0 30f
xmixbiasp mgp mid 0 rppd w=1u l=19u b=0
xmixbiasn mgn mid 0 rppd w=1u l=19u b=0

* probes
.save i(vtankp)

* control
.options method=gear reltol=1e-3
.csparam stop={stop}
.csparam tstep={tstep}
.control
tran $&tstep $&stop 0 $&tstep
write held.raw
.endc
.end
