Sneld tank bench

* include
* The driver writes corner.spice, netlist.spice (leaf cells), top.spice (levels above
* them) and setting.spice (band, vtune, flo).
.include corner.spice
.include netlist.spice
.include top.spice
.include setting.spice

* supply and reference
* EN is low, so the pair and buffer carry no current and the tank shows its own loss.
vsupply vdd 0 {vdd}
iref vdd ibias {iref}
ven en 0 0

* band and tuning controls
vb1 b1 0 {vdd*floor(band/2)}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vdac dac 0 {vtune}
rdac dac vtune 1k

* test current across the tank
iprobe tankn tankp dc 0 ac 1

* quiet first LO
rsource inp 0 50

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

* control
* KLU is left off, because it breaks .noise.
.csparam fstart={0.8*flo/2}
.csparam fstop={1.2*flo/2}
.control
ac lin 401 $&fstart $&fstop
wrdata tank_ac.txt v(tankp,tankn)
noise v(tankp,tankn) iprobe lin 401 $&fstart $&fstop
setplot noise1
wrdata tank_noise.txt onoise_spectrum
.endc
.end
