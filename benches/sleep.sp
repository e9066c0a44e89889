* Sneld power-down bench

* include
.include ../build/extracted/sneld_core_fingers.spice
.include ../ip/sneld_input.sp
.include ../ip/sneld_bias.sp
.include ../ip/sneld_buffer.sp
.include ../ip/sneld_decap.sp
.include ../ip/sneld_coil.sp
.include ../ip/sneld_drawn.sp
.include ../ip/sneld.sp

* parameters
.param tstep=10p
.param stop=20n

* band 0 copy, every bank switch on
vsupply0 grid0 0 {vdd}
rgrid0 grid0 rail0 0.5
lgrid0 rail0 vdd0 100p
iref0 vdd0 ibias0 0
ven0 en0 0 0
vb1_0 b1_0 0 0
vb0_0 b0_0 0 0
vlo0 emf0 0 0
rsource0 emf0 inp0 50
rdac0 vdd0 vtune0 1k
xdut0 vdd0 0 inp0 ibias0 en0 b1_0 b0_0 vtune0 outp0 outn0 sneld
vmid0 mid0 0 0
xmixcapp0 outp0 mgp0 cap_cmim w=11.55u l=11.55u
xmixcapn0 outn0 mgn0 cap_cmim w=11.55u l=11.55u
cmixgatep0 mgp0 0 30f
cmixgaten0 mgn0 0 30f
xmixbiasp0 mgp0 mid0 0 rppd w=1u l=19u b=0
xmixbiasn0 mgn0 mid0 0 rppd w=1u l=19u b=0

* band 3 copy, every bank switch off
vsupply3 grid3 0 {vdd}
rgrid3 grid3 rail3 0.5
lgrid3 rail3 vdd3 100p
iref3 vdd3 ibias3 0
ven3 en3 0 0
vb1_3 b1_3 0 {vdd}
vb0_3 b0_3 0 {vdd}
vlo3 emf3 0 0
rsource3 emf3 inp3 50
rdac3 vdd3 vtune3 1k
xdut3 vdd3 0 inp3 ibias3 en3 b1_3 b0_3 vtune3 outp3 outn3 sneld
vmid3 mid3 0 0
xmixcapp3 outp3 mgp3 cap_cmim w=11.55u l=11.55u
xmixcapn3 outn3 mgn3 cap_cmim w=11.55u l=11.55u
cmixgatep3 mgp3 0 30f
cmixgaten3 mgn3 0 30f
xmixbiasp3 mgp3 mid3 0 rppd w=1u l=19u b=0
xmixbiasn3 mgn3 mid3 0 rppd w=1u l=19u b=0

* band 0 copy with IBIAS present
* The reference comes from a source of its own, so that only the macro's VDD current is
* measured and the diode's own IBIAS is not counted.
vsupplyb gridb 0 {vdd}
rgridb gridb railb 0.5
lgridb railb vddb 100p
vrefsupply refsupply 0 {vdd}
irefb refsupply ibiasb {iref}
venb enb 0 0
vb1_b b1_b 0 0
vb0_b b0_b 0 0
vlob emfb 0 0
rsourceb emfb inpb 50
rdacb vddb vtuneb 1k
xdutb vddb 0 inpb ibiasb enb b1_b b0_b vtuneb outpb outnb sneld
vmidb midb 0 0
xmixcappb outpb mgpb cap_cmim w=11.55u l=11.55u
xmixcapnb outnb mgnb cap_cmim w=11.55u l=11.55u
cmixgatepb mgpb 0 30f
cmixgatenb mgnb 0 30f
xmixbiaspb mgpb midb 0 rppd w=1u l=19u b=0
xmixbiasnb mgnb midb 0 rppd w=1u l=19u b=0

* probes
.save i(vsupply0) i(vsupply3) i(vsupplyb) v(vddb) v(vtuneb) v(vdd0) v(vtune0) v(vdd3) v(vtune3)
.save v(xdut0.xdrawn.tail) v(ibias0) v(xdut0.xdrawn.bbias) v(xdut3.xdrawn.tail) v(ibias3) v(xdut3.xdrawn.bbias)

* control
* Average the current over the last 5 ns of a transient, never at the operating point,
* because a failed operating point falls back to a transient one and can leave the bias
* lines unsettled. Reltol 1e-4 gave the same current to four digits in a hundred times
* the CPU time.
.options method=gear reltol=1e-3
.csparam stop={stop}
.csparam tstep={tstep}
.control
tran $&tstep $&stop
let from = $&stop - 5n
meas tran supply0 avg i(vsupply0) from=$&from to=$&stop
meas tran supply3 avg i(vsupply3) from=$&from to=$&stop
let band0 = -1e6 * supply0
let band3 = -1e6 * supply3
echo idd_ua = $&band0
echo idd_ua = $&band3
meas tran supplyb avg i(vsupplyb) from=$&from to=$&stop
let biason = -1e6 * supplyb
echo idd_bias_on_ua = $&biason
let dac0 = (v(vdd0) - v(vtune0)) / 1k
let dac3 = (v(vdd3) - v(vtune3)) / 1k
meas tran tune0 avg dac0 from=$&from to=$&stop
meas tran tune3 avg dac3 from=$&from to=$&stop
let vtune0_ua = 1e6 * tune0
let vtune3_ua = 1e6 * tune3
echo vtune_ua = $&vtune0_ua
echo vtune_ua = $&vtune3_ua
.endc
.end
