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
* Each side swings half the differential amplitude about VDD at flo/2. The sources
* carry the current of every block on the tank, so the oscillator's balance and the
* switch's pull can be read from them at each input phase.
vtankp tankp 0 dc {vdd} sin({vdd} {amplitude/2} {flo/2} 0 0 0)
vtankn tankn 0 dc {vdd} sin({vdd} {-amplitude/2} {flo/2} 0 0 0)

* first LO through 50 ohm
vlo emf 0 dc 0 sin(0 {emf} {flo} 0 0 {phase})
rsource emf inp 50

* DUT
xcoil tankp tankn vdd 0 sneld_coil
xcore tankp tankn tail gate vtune b1 b0 vdd 0 sneld_core
xinput inp gate vdd 0 sneld_input
xbias ibias en tail bbias vdd 0 sneld_bias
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
.save i(vtankp) i(vtankn) v(gate)

* control
.options method=gear reltol=1e-3
.csparam stop={stop}
.csparam tstep={tstep}
.control
tran $&tstep $&stop 0 $&tstep
write held.raw
.endc
.end
