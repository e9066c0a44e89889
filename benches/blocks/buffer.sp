* Sneld output buffer bench

* include
* The driver writes corner.inc (kit lines, vdd, iref) and case.inc (amp, fout) into the run folder.
.include corner.inc
.include case.inc
.include ../../../ip/sneld_bias.sp
.include ../../../ip/sneld_buffer.sp

* parameters
.param period={1/fout}
.param settle={60*period}
.param window={20*period}

* sources
vsupply vdd 0 {vdd}
vbufvdd vdd vddbuffer 0
vmid mid 0 {vdd/2}
iref vdd ibias {iref}
vtankp tankp 0 dc {vdd} ac 1 sin({vdd} {amp} {fout})
vtankn tankn 0 dc {vdd} ac 1 180 sin({vdd} {-amp} {fout})
vtail tail 0 0.5

* DUT
xbias ibias vdd 0 0 tail bbias vdd 0 sneld_bias
xbuffer tankp tankn bbias outp outn vddbuffer 0 sneld_buffer

* mixer gate model
xmixcapp outp mgp cap_cmim w=11.55u l=11.55u
xmixcapn outn mgn cap_cmim w=11.55u l=11.55u
cmixgatep mgp 0 30f
cmixgaten mgn 0 30f
xmixbiasp mgp mid 0 rppd w=1u l=19u b=0
xmixbiasn mgn mid 0 rppd w=1u l=19u b=0

* probes
.save v(mgp) v(mgn) v(outp) v(outn) v(xbuffer.source) v(tankn) i(vbufvdd) i(vtankp)

* control
.csparam fout={fout}
.csparam settle={settle}
.csparam window={window}
.options method=gear reltol=1e-4
.control
echo "buffer: tank load at 20 GHz"
ac lin 1 20g 20g
let admittance = -i(vtankp)
let tank_cap = imag(admittance)/(2*pi*20e9)
let tank_res = 1/real(admittance)
print tank_cap tank_res

echo "buffer: driven transient"
let step = 1/fout/200
let stop = settle + window
tran $&step $&stop
let from = settle
let stop = settle + window
let differential = v(mgp) - v(mgn)
let inphase = differential*cos(2*pi*fout*time)
let quadrature = differential*sin(2*pi*fout*time)
meas tran sum_inphase integ inphase from=$&from to=$&stop
meas tran sum_quadrature integ quadrature from=$&from to=$&stop
let mixer_peak = 2*sqrt(sum_inphase^2 + sum_quadrature^2)/window
print mixer_peak
meas tran supply avg i(vbufvdd) from=$&from to=$&stop
let gate_drain = v(tankn) - v(outp)
let drain_gate = v(outp) - v(tankn)
meas tran gate_max max v(tankn) from=$&from to=$&stop
meas tran drain_max max v(outp) from=$&from to=$&stop
meas tran drain_min min v(outp) from=$&from to=$&stop
meas tran gate_drain_max max gate_drain from=$&from to=$&stop
meas tran drain_gate_max max drain_gate from=$&from to=$&stop
.endc
.end
