Sneld core free-running bench

* include
* The driver writes corner.spice (kit, corner, vdd, iref), netlist.spice (core and fixture
* cells), top.spice (levels above them) and setting.spice (band, stop).
.include corner.spice
.include netlist.spice
.include top.spice
.include setting.spice

* parameters
.param tstep=1p
.param noise_sigma=3.5u  ; smallest corner's tank Norton noise (tt, 11.2 pA/rtHz, pair running) over sqrt(2*5 ps), the slowest start

* supply grid model
vsupply grid 0 {vdd}
rgrid grid rail 0.5
lgrid rail vdd 100p

* reference and enable
iref grid ibias {iref}
ven en 0 {vdd}

* band and tuning controls
vb1 b1 0 {vdd*floor(band/2)}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vdac dac 0 {vdd/2}
rdac dac vtune 1k

* quiet input
* The source rests at 0 V, so GATE sits at VDD through the input network's resistor.
rsource inp 0 50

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
* Same seeded source as the lock bench, so the core starts from its own noise.
inoise xdut.tankp xdut.tankn dc 0 trrandom(2 5p 0 {noise_sigma} 0)

* probes
.save v(vdd) v(vtune) v(outp) v(outn) i(vsupply)
.save v(xdut.xdrawn.gate) v(xdut.tankp) v(xdut.tankn) v(xdut.xdrawn.tail) v(xdut.xdrawn.xbuffer.source)
.save v(xdut.xdrawn.xcore.xtuning_p0) v(xdut.xdrawn.xcore.xtuning_n0) v(xdut.xdrawn.xcore.xtuning_g0)
.save v(xdut.xdrawn.xcore.xtuning_p1a) v(xdut.xdrawn.xcore.xtuning_n1a) v(xdut.xdrawn.xcore.xtuning_p1b)
.save v(xdut.xdrawn.xcore.xtuning_n1b) v(xdut.xdrawn.xcore.xtuning_g1)

* control
.options method=gear reltol=1e-3
.csparam stop={stop}
.csparam tstep={tstep}
.control
tran $&tstep $&stop 0 $&tstep
write core.raw
.endc
.end
