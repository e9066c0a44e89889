* Tuning block, per-node capacitance and Q at 20 GHz

* include
.include corner.inc
.include setting.inc
.include ../../../ip/tuning.sp

* parameters
.csparam vdd={vdd}
.csparam vfloor={vfloor}

* sources
vsupply vdd 0 dc {vdd}
vdac dac 0 dc {vdd}
rdac dac vtune 1k
vbit1 b1 0 dc 0
vbit0 b0 0 dc 0
vtankp tankp 0 dc {vdd} ac 1
vtankn tankn 0 dc {vdd} ac 1 180

* DUT
xdut tankp tankn vtune b1 b0 vdd 0 tuning

* probes
* The tank is driven in antiphase, so the current out of vtankp over 1 V is the
* admittance of one node to the virtual ground.

.control
set wr_singlescale
echo "code  vtune_v  c_ff  q  g_us"
foreach code 0 1 2 3
  let bit1 = vdd * floor($code / 2)
  let bit0 = vdd * ($code - 2 * floor($code / 2))
  alter vbit1 dc = $&bit1
  alter vbit0 dc = $&bit0
  foreach step 0 1 2 3 4 5
    let vt = vfloor + $step * (vdd - vfloor) / 5
    alter vdac dc = $&vt
    ac lin 1 20e9 20e9
    let y = -i(vtankp)
    let capacitance = 1e15 * imag(y) / (2 * pi * 20e9)
    let quality = imag(y) / real(y)
    let conductance = 1e6 * real(y)
    echo "row $code $&vt $&capacitance $&quality $&conductance"
    destroy $curplot
  end
end
.endc

.end
