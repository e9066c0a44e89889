Sneld wake-up bench

* include
* The driver writes corner.spice (kit, corner, vdd, iref), netlist.spice (leaf cells),
* top.spice (levels above them) and setting.spice (band, vtune, emf, flo, stop).
.include corner.spice
.include netlist.spice
.include top.spice
.include setting.spice

* parameters
.param tstep=1p
.param noise_sigma=3.5u  ; smallest corner's tank Norton noise (tt, 11.2 pA/rtHz, pair running) over sqrt(2*5 ps), the slowest start
.param edge=2n
.param rise=50p

* supply and reference
* The rail from the receiver's grid is 0.5 ohm and 100 pH, so the macro's own decap
* carries the 2f supply current.
vsupply grid 0 {vdd}
rgrid grid rail 0.5
lgrid rail vdd 100p
iref vdd ibias {iref}

* enable from a CMOS driver
ven endrive 0 pulse(0 {vdd} {edge} {rise} {rise} 1 2)
renable endrive en 100

* band and tuning controls
vb1 b1 0 {vdd*floor(band/2)}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vdac dac 0 {vtune}
rdac dac vtune 1k

* first LO through 50 ohm
vlo emf 0 dc 0 sin(0 {emf} {flo})
rsource emf inp 50

* DUT
xdut vdd 0 inp ibias en b1 b0 vtune outp outn sneld

* mixer-gate load
vmid mid 0 {vdd/2}
xmixcapp outp mgp cap_cmim w=11.55u l=11.55u
xmixcapn outn mgn cap_cmim w=11.55u l=11.55u
cmixgatep mgp 0 30f
cmixgaten mgn 0 30f
xmixbiasp mgp mid 0 rppd w=1u l=19u b=0
xmixbiasn mgn mid 0 rppd w=1u l=19u b=0

* tank thermal noise
* Sized as in the lock bench. It is the only start-up kick, so the oscillation grows
* from the tank's own noise floor.
inoise xdut.tankp xdut.tankn dc 0 trrandom(2 5p 0 {noise_sigma} 0)

* probes
.save v(vdd) v(inp) v(outp) v(outn) v(en) i(vsupply) v(xdut.xdrawn.tail) v(ibias) v(xdut.xdrawn.bbias)
.save v(xdut.tankp) v(xdut.tankn)

* control
.options method=gear reltol=1e-3
.csparam stop={stop}
.csparam tstep={tstep}
.control
tran $&tstep $&stop 0 $&tstep
write wake.raw
.endc
.end
