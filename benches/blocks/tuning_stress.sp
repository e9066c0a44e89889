* Tuning block, oxide stress under the tank swing

* include
.include corner.inc
.include setting.inc
.include ../../../ip/tuning.sp

* parameters
.param bit1={vdd * floor(code / 2)}
.param bit0={vdd * (code - 2 * floor(code / 2))}
.param ftank=20.5e9

* sources
vsupply vdd 0 dc {vdd}
vdac dac 0 dc {vfloor}
rdac dac vtune 1k
vbit1 b1 0 dc {bit1}
vbit0 b0 0 dc {bit0}
vtankp tankp 0 dc {vdd} sin({vdd} {swing} {ftank} 0 0 0)
vtankn tankn 0 dc {vdd} sin({vdd} {swing} {ftank} 0 0 180)

* DUT
xdut tankp tankn vtune b1 b0 vdd 0 tuning

* probes
* The 13 varactors of each side share their terminals, so one line covers each side.
.options method=gear reltol=1e-4
.save v(tankp) v(tankn) v(vtune) v(vdd) v(b1) v(b0) v(xdut.g0) v(xdut.g1)
+ v(xdut.bias0) v(xdut.bias1) v(xdut.p0) v(xdut.n0) v(xdut.p1a) v(xdut.n1a)
+ v(xdut.p1b) v(xdut.n1b)

.control
tran 0.5p 3n 0 0.5p
  let vgs = abs(v(b0) - v(vdd))
  let vgd = abs(v(b0) - v(xdut.g0))
  let vds = abs(v(xdut.g0) - v(vdd))
  let vgb = abs(v(b0) - v(vdd))
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xinv0p $&vgs_max $&vgd_max $&vds_max $&vgb_max"

  let vgs = abs(v(b0) - 0)
  let vgd = abs(v(b0) - v(xdut.g0))
  let vds = abs(v(xdut.g0) - 0)
  let vgb = abs(v(b0) - 0)
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xinv0n $&vgs_max $&vgd_max $&vds_max $&vgb_max"

  let vgs = abs(v(b1) - v(vdd))
  let vgd = abs(v(b1) - v(xdut.g1))
  let vds = abs(v(xdut.g1) - v(vdd))
  let vgb = abs(v(b1) - v(vdd))
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xinv1p $&vgs_max $&vgd_max $&vds_max $&vgb_max"

  let vgs = abs(v(b1) - 0)
  let vgd = abs(v(b1) - v(xdut.g1))
  let vds = abs(v(xdut.g1) - 0)
  let vgb = abs(v(b1) - 0)
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xinv1n $&vgs_max $&vgd_max $&vds_max $&vgb_max"

  let vgs = abs(v(b0) - v(xdut.bias0))
  let vgd = abs(v(b0) - v(vdd))
  let vds = abs(v(vdd) - v(xdut.bias0))
  let vgb = abs(v(b0) - 0)
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xfollow0 $&vgs_max $&vgd_max $&vds_max $&vgb_max"

  let vgs = abs(v(xdut.g0) - 0)
  let vgd = abs(v(xdut.g0) - v(xdut.bias0))
  let vds = abs(v(xdut.bias0) - 0)
  let vgb = abs(v(xdut.g0) - 0)
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xsink0 $&vgs_max $&vgd_max $&vds_max $&vgb_max"

  let vgs = abs(v(b1) - v(xdut.bias1))
  let vgd = abs(v(b1) - v(vdd))
  let vds = abs(v(vdd) - v(xdut.bias1))
  let vgb = abs(v(b1) - 0)
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xfollow1 $&vgs_max $&vgd_max $&vds_max $&vgb_max"

  let vgs = abs(v(xdut.g1) - 0)
  let vgd = abs(v(xdut.g1) - v(xdut.bias1))
  let vds = abs(v(xdut.bias1) - 0)
  let vgb = abs(v(xdut.g1) - 0)
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xsink1 $&vgs_max $&vgd_max $&vds_max $&vgb_max"

  let vgs = abs(v(xdut.g0) - v(xdut.n0))
  let vgd = abs(v(xdut.g0) - v(xdut.p0))
  let vds = abs(v(xdut.p0) - v(xdut.n0))
  let vgb = abs(v(xdut.g0) - 0)
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xs0 $&vgs_max $&vgd_max $&vds_max $&vgb_max"

  let vgs = abs(v(xdut.g1) - v(xdut.n1a))
  let vgd = abs(v(xdut.g1) - v(xdut.p1a))
  let vds = abs(v(xdut.p1a) - v(xdut.n1a))
  let vgb = abs(v(xdut.g1) - 0)
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xs1a $&vgs_max $&vgd_max $&vds_max $&vgb_max"

  let vgs = abs(v(xdut.g1) - v(xdut.n1b))
  let vgd = abs(v(xdut.g1) - v(xdut.p1b))
  let vds = abs(v(xdut.p1b) - v(xdut.n1b))
  let vgb = abs(v(xdut.g1) - 0)
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xs1b $&vgs_max $&vgd_max $&vds_max $&vgb_max"

  let vgs = abs(v(tankp) - v(vtune))
  let vgd = abs(v(tankp) - v(vtune))
  let vds = abs(v(vtune) - v(vtune))
  let vgb = abs(v(tankp) - 0)
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xvp $&vgs_max $&vgd_max $&vds_max $&vgb_max"

  let vgs = abs(v(tankn) - v(vtune))
  let vgd = abs(v(tankn) - v(vtune))
  let vds = abs(v(vtune) - v(vtune))
  let vgb = abs(v(tankn) - 0)
  meas tran vgs_max max vgs from=1n to=3n
  meas tran vgd_max max vgd from=1n to=3n
  meas tran vds_max max vds from=1n to=3n
  meas tran vgb_max max vgb from=1n to=3n
  echo "stress xvn $&vgs_max $&vgd_max $&vds_max $&vgb_max"
.endc

.end
