Sneld start-up ratio bench

* include
* The driver writes corner.spice (kit, corner, vdd, iref), netlist.spice (the wired core and
* the fixture cells), top.spice (levels above them) and setting.spice (band).
.include corner.spice
.include netlist.spice
.include top.spice
.include setting.spice

* supply, reference and enable
vsupply vdd 0 {vdd}
iref vdd ibias {iref}
ven en 0 {vdd}

* band and tuning controls
vb1 b1 0 {vdd*floor(band/2)}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vdac dac 0 {vdd/2}
rdac dac vtune 1k

* quiet input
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

* differential test current
* One ampere into TANKP and out of TANKN, so the differential voltage is the tank's impedance.
itest xdut.tankn xdut.tankp dc 0 ac 1

* control
* The second sweep opens the pair's source wiring, which turns the pair off and leaves
* every other block at its operating point.
.options method=gear reltol=1e-4
.control
ac lin 441 15g 26g
write startup.raw v(xdut.tankp) v(xdut.tankn)
alter @r.xdut.xdrawn.xcore.rpairsource_tankp[resistance] = 1e12
alter @r.xdut.xdrawn.xcore.rpairsource_tankn[resistance] = 1e12
ac lin 441 15g 26g
write startup_off.raw v(xdut.tankp) v(xdut.tankn)
.endc
.end
