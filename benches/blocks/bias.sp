* Sneld bias block bench

* include
* The driver writes corner.inc (kit lines, vdd, iref) and case.inc (pd) into the run folder.
.include corner.inc
.include case.inc
.include ../../../ip/sneld_bias.sp
.include ../../../ip/sneld_buffer.sp

* parameters
.param tailv={0.5*(1-pd)+vdd*pd}
.param ripple=0.1
.param f2=41e9

* sources
vsupply vdd 0 {vdd}
vbiasvdd vdd vddbias 0
vbufvdd vdd vddbuffer 0
iref vdd ibias {iref*(1-pd)}
ven en 0 pulse(0 {vdd*(1-pd)} 2n 50p 50p 1 2)
vtail tail 0 {tailv}
vsteady vdd vddsteady 0
irefsteady vdd ibiassteady {iref}
vtailsteady tailsteady 0 dc 0.5 sin(0.5 {ripple} {f2})

* DUT
xbias ibias en 0 0 tail bbias vddbias 0 sneld_bias

* steady copy, enabled, tail driven with the pair's ripple
xsteady ibiassteady vdd 0 0 tailsteady bbiassteady vddsteady 0 sneld_bias

* buffer as the BBIAS load, tank quiet at VDD
xbuffer vdd vdd bbias outp outn vddbuffer 0 sneld_buffer

* probes
.save v(bbias) v(xbias.tgate) v(ibias) i(vtail) i(vbiasvdd) i(vbufvdd) v(xbuffer.source)
.save i(vtailsteady) v(xsteady.tgate) v(ibiassteady) v(bbiassteady) i(vsteady)

* control
.csparam sleep={pd}
.options method=gear reltol=1e-4
.control
if sleep > 0.5
  echo "bias: power-down, EN low and IBIAS off"
  tran 10p 20n
  let itail = -i(vtail)
  meas tran sleep_bias_vdd avg i(vbiasvdd) from=15n to=20n
  meas tran sleep_tail avg itail from=15n to=20n
  meas tran sleep_buffer_vdd avg i(vbufvdd) from=15n to=20n
  quit
end

echo "bias: wake-up transient"
tran 1p 24n
let itail = -i(vtail)
meas tran tail_final avg itail from=20n to=24n
meas tran bbias_final avg v(bbias) from=20n to=24n
meas tran gate_final avg v(xbuffer.source) from=20n to=24n
let tail_error = abs(itail/tail_final - 1)
let bbias_error = abs(v(bbias)/bbias_final - 1)
let gate_error = abs(v(xbuffer.source)/gate_final - 1)
meas tran tail_settled when tail_error=0.02 cross=last
meas tran bbias_settled when bbias_error=0.02 cross=last
meas tran gate_settled when gate_error=0.02 cross=last

echo "bias: tail with 41 GHz ripple"
let isteady = -i(vtailsteady)
meas tran tail_ripple avg isteady from=20n to=24n
meas tran tgate_pp pp v(xsteady.tgate) from=20n to=24n
meas tran ibias_pp pp v(ibiassteady) from=20n to=24n
meas tran bbias_pp pp v(bbiassteady) from=20n to=24n
meas tran reference_vdd avg i(vsteady) from=20n to=24n

echo "bias: tail against its drain voltage"
dc vtailsteady 0.2 0.7 0.05
let itail = -i(vtailsteady)
meas dc tail_0v3 find itail at=0.3
meas dc tail_0v4 find itail at=0.4
meas dc tail_0v5 find itail at=0.5
meas dc tail_0v6 find itail at=0.6
.endc
.end
