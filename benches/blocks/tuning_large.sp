* Tuning block, large-signal capacitance at band 3

* include
.include corner.inc
.include setting.inc
.include ../../../ip/tuning.sp

* parameters
.param ftank=20.5e9
.csparam ftank={ftank}
.csparam swing={swing}
.csparam vdd={vdd}
.csparam vfloor={vfloor}

* sources
vsupply vdd 0 dc {vdd}
vdac dac 0 dc {vfloor}
rdac dac vtune 1k
vbit1 b1 0 dc {vdd}
vbit0 b0 0 dc {vdd}
vtankp tankp 0 dc {vdd} sin({vdd} {swing} {ftank} 0 0 0)
vtankn tankn 0 dc {vdd} sin({vdd} {swing} {ftank} 0 0 180)

* DUT
xdut tankp tankn vtune b1 b0 vdd 0 tuning

* probes
* The fundamental of the node current against sin and cos of the drive gives
* the conductance and the capacitance that the oscillator sees.
.options method=gear reltol=1e-4
.save i(vtankp) v(tankp)

.control
let stop = 1n + 20 / ftank
foreach setting 0 0.6 1
  let vt = vfloor + $setting * (vdd - vfloor)
  alter vdac dc = $&vt
  tran 0.2p $&stop 0 0.2p
  let omega = 2 * pi * ftank
  let current = -i(vtankp)
  let inphase = current * sin(omega * time)
  let quadrature = current * cos(omega * time)
  meas tran sine integ inphase from=1n to=$&stop
  meas tran cosine integ quadrature from=1n to=$&stop
  let span = stop - 1n
  let capacitance = 1e15 * 2 * cosine / span / (swing * omega)
  let quality = cosine / sine
  echo "large $&vt $&capacitance $&quality"
  destroy $curplot
end
.endc

.end
