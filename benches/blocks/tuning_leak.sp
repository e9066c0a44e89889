* Tuning block, idle leakage

* include
.include corner.inc
.include setting.inc
.include ../../../ip/tuning.sp

* parameters
.param bit1={vdd * floor(code / 2)}
.param bit0={vdd * (code - 2 * floor(code / 2))}

* sources
vsupply vdd 0 dc {vdd}
vdac dac 0 dc {vdd}
rdac dac vtune 1k
vbit1 b1 0 dc {bit1}
vbit0 b0 0 dc {bit0}
vtankp tankp 0 dc {vdd}
vtankn tankn 0 dc {vdd}

* DUT
xdut tankp tankn vtune b1 b0 vdd 0 tuning

* probes
.options method=gear reltol=1e-4
.save i(vsupply) i(vtankp) i(vtankn) i(vdac)

.control
tran 10p 20n
let tank = i(vtankp) + i(vtankn)
meas tran supply avg i(vsupply) from=15n to=20n
meas tran tanks avg tank from=15n to=20n
meas tran dac avg i(vdac) from=15n to=20n
let supply = -supply
let tanks = -tanks
let dac = -dac
echo "leak $&supply $&tanks $&dac"
.endc

.end
