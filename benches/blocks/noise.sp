Sneld tank noise bench

* include
* The driver writes corner.spice (kit, corner, vdd, iref), netlist.spice (leaf cells),
* top.spice (levels above them) and setting.spice (band, vtune, enable, gshunt, fstart,
* fstop).
.include corner.spice
.include netlist.spice
.include top.spice
.include setting.spice

* parameters
.param points=400

* supply and reference
vsupply vdd 0 {vdd}
iref vdd ibias {iref}
ven en 0 {vdd*enable}

* band and tuning controls
vb1 b1 0 {vdd*floor(band/2)}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vdac dac 0 {vtune}
rdac dac vtune 1k

* quiet first LO
* The source rests at 0 V, so the switch gate sits at VDD through the input network.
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

* test current across the tank
iprobe xdut.tankn xdut.tankp dc 0 ac 1

* noiseless shunt
* A controlled source adds conductance without noise, so the Norton current must not
* move with it.
gshunt xdut.tankp xdut.tankn xdut.tankp xdut.tankn {gshunt}

* control
* KLU is left off, because it breaks .noise.
.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam points={points}
.control
op
print v(xdut.xdrawn.tail) v(xdut.xdrawn.gate) v(xdut.tankp) v(xdut.xdrawn.bbias) i(vsupply)
print @n.xdut.xdrawn.xbias.xtail.nsg13_lv_nmos[ids]
ac dec $&points $&fstart $&fstop
wrdata noise_ac.txt v(xdut.tankp,xdut.tankn)
noise v(xdut.tankp,xdut.tankn) iprobe dec $&points $&fstart $&fstop
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
