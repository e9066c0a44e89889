Sneld tank loss by block

* include
* The driver writes corner.inc (kit, corner, vdd, iref), cells.inc (the macro's cells, the
* coil and the split tuning copies) and case.inc (band, vtune, amp, freq).
.include corner.inc
.include cells.inc
.include case.inc

* supply, reference and controls
vsupply vdd 0 {vdd}
iref vdd ibias {iref}
ven en 0 {vdd}
vb1 b1 0 {vdd*floor(band/2)}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vdac dac 0 {vtune}

* driven tank
* Each side is held at VDD plus or minus half the differential drive, so a block's
* differential current over the drive is its admittance across the tank.
vtp tp vdd dc 0 ac 0.5 sin(0 {amp/2} {freq})
vtn vdd tn dc 0 ac 0.5 sin(0 {amp/2} {freq})

* coil
vcoilp tp coilp 0
vcoiln tn coiln 0
xcoil coilp coiln vdd 0 sneld_coil

* pair on the tail mirror
vpairp tp pairp 0
vpairn tn pairn 0
xpair pairp pairn tail 0 pair
xbias ibias en b1 b0 tail bbias vdd 0 sneld_bias

* injection switch, gate resting at VDD through the input network
vswp tp swp 0
vswn tn swn 0
xswitch swp swn gate 0 switch
xinput inp gate vdd 0 sneld_input
cinput inp 0 5f                           ; pad-side wiring of the input network, estimated
rsource inp 0 50

* bank with switches and bias resistors
vbankp tp bankp 0
vbankn tn bankn 0
rdacbank dac vbank 1k
xbank bankp bankn vbank b1 b0 vdd 0 tuning_bank

* bank MIMs and bias resistors without switches
vresp tp resp 0
vresn tn resn 0
rdacres dac vres 1k
xres resp resn vres b1 b0 vdd 0 tuning_resistors

* varactor
vvarp tp varp 0
vvarn tn varn 0
rdacvar dac vvar 1k
xvar varp varn vvar b1 b0 vdd 0 tuning_varactor

* buffer into the mixer-gate load
vbufp tp bufp 0
vbufn tn bufn 0
xbuffer bufp bufn bbias outp outn vdd 0 sneld_buffer
vmid mid 0 {vdd/2}
xmixcapp outp mgp cap_cmim w=11.55u l=11.55u
xmixcapn outn mgn cap_cmim w=11.55u l=11.55u
cmixgatep mgp 0 30f
cmixgaten mgn 0 30f
xmixbiasp mgp mid 0 rppd w=1u l=19u b=0
xmixbiasn mgn mid 0 rppd w=1u l=19u b=0

* control
.options method=gear reltol=1e-4
.csparam freq={freq}
.control
op
print @n.xpair.xleft.nsg13_lv_nmos[gm] @n.xpair.xleft.nsg13_lv_nmos[ids] @n.xpair.xleft.nsg13_lv_nmos[gds]
print v(tail) v(gate)
ac lin 61 17g 23g
write tankloss_ac.raw i(vcoilp) i(vcoiln) i(vpairp) i(vpairn) i(vswp) i(vswn) i(vbankp) i(vbankn) i(vresp) i(vresn) i(vvarp) i(vvarn) i(vbufp) i(vbufn)
let period = 1/freq
let stop = 40*period
let step = period/200
tran $&step $&stop 0 $&step
write tankloss_tran.raw i(vcoilp) i(vcoiln) i(vpairp) i(vpairn) i(vswp) i(vswn) i(vbankp) i(vbankn) i(vresp) i(vresn) i(vvarp) i(vvarn) i(vbufp) i(vbufn) v(tp) v(tn)
.endc
.end
