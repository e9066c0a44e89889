#!/usr/bin/env python3
"""Sneld buffer swing at the mixer gates from the smallest locked tank swing"""
import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sneld import spice  # noqa: E402
from sneld.locked import TAIL_V  # noqa: E402

# Smallest locked tank swing of the macro per corner (mV peak differential), with the run
# it came from: python3 benches/lock.py --corner C --fin F at 38.5, 41.0 and 43.5 GHz.
#   corner    38.5 GHz  41.0 GHz  43.5 GHz
#   tt          1205      1325      1198
#   ss_cold     1288      1437      1325
#   ss_hot       677.7     863.3     818
#   ff_hot       976.3    1093       987.9
TANK_MV = {
    "tt": (1198, "lock.py --corner tt --fin 43.5e9"),
    "ss_cold": (1288, "lock.py --corner ss_cold --fin 38.5e9"),
    "ss_hot": (677.7, "lock.py --corner ss_hot --fin 38.5e9"),
    "ff_hot": (976.3, "lock.py --corner ff_hot --fin 38.5e9"),
}
FOUT = 20.5e9
BIAS = ROOT / "build" / "extracted" / "sneld_bias_fingers.spice"
FIGURE = re.compile(r"^mixer_peak\s*=\s*([-+0-9.eE]+)", re.MULTILINE)

DECK = """* Sneld buffer swing
.include corner.spice
.include netlist.spice
.include bias.spice

.param amp={amp}
.param fout={fout}
.param period={{1/fout}}

* supplies, reference and the drawn bias, EN high, TAIL at its locked mean
vsupply vdd 0 {{vdd}}
vmid mid 0 {{vdd/2}}
iref vdd ibias {{iref}}
vtail tail 0 {tail}
xbias ibias vdd 0 0 tail bbias vdd 0 sneld_bias

* tank-like differential drive around VDD
vtankp tankp 0 dc {{vdd}} ac 1 sin({{vdd}} {{amp}} {{fout}})
vtankn tankn 0 dc {{vdd}} ac 1 180 sin({{vdd}} {{-amp}} {{fout}})
xbuffer tankp tankn bbias outp outn vdd 0 sneld_buffer

* mixer gate model
xmixcapp outp mgp cap_cmim w=11.55u l=11.55u
xmixcapn outn mgn cap_cmim w=11.55u l=11.55u
cmixgatep mgp 0 30f
cmixgaten mgn 0 30f
xmixbiasp mgp mid 0 rppd w=1u l=19u b=0
xmixbiasn mgn mid 0 rppd w=1u l=19u b=0

.save v(mgp) v(mgn) i(vsupply) i(vtankp) i(vtankn)
.options method=gear reltol=1e-4
.control
* driven swing at the mixer gates
let period = 1/{fout}
let step = period/200
let from = 60*period
let stop = 80*period
tran $&step $&stop
let differential = v(mgp) - v(mgn)
let inphase = differential*cos(2*pi*{fout}*time)
let quadrature = differential*sin(2*pi*{fout}*time)
meas tran sum_inphase integ inphase from=$&from to=$&stop
meas tran sum_quadrature integ quadrature from=$&from to=$&stop
meas tran supply avg i(vsupply) from=$&from to=$&stop
let mixer_peak = 2*sqrt(sum_inphase^2 + sum_quadrature^2)/(stop - from)
let supply_ma = -supply*1e3
print mixer_peak supply_ma

* load on each tank node, as capacitance and parallel resistance
ac lin 1 {fout} {fout}
let admittance_p = -i(vtankp)
let admittance_n = i(vtankn)
let tankp_ff = imag(admittance_p)/(2*pi*{fout})*1e15
let tankp_kohm = 1/real(admittance_p)/1e3
let tankn_ff = imag(admittance_n)/(2*pi*{fout})*1e15
let tankn_kohm = 1/real(admittance_n)/1e3
print tankp_ff tankp_kohm tankn_ff tankn_kohm
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--netlist", help="buffer netlist to simulate outside signoff (default: the schematic)")
    options = parser.parse_args()
    if options.corner not in TANK_MV or options.corner not in TAIL_V:
        raise SystemExit(f"swing: no locked tank swing or TAIL voltage for corner {options.corner!r}")
    if not BIAS.is_file():
        raise SystemExit(f"swing: {BIAS.relative_to(ROOT)} is missing; run make extract")
    folder = pathlib.Path(options.folder or ROOT / "build" / "swing" / options.corner)
    folder.mkdir(parents=True, exist_ok=True)

    # Take the buffer and models from signoff, or the schematic outside it
    spice.block_files(folder, options.corner, "sneld_buffer")
    if options.netlist and not (os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST")):
        (folder / "netlist.spice").write_text(f".include {pathlib.Path(options.netlist).resolve()}\n")
    (folder / "bias.spice").write_text(f".include {BIAS}\n")

    # Drive each side with half the smallest locked differential tank swing
    tank_mv, run = TANK_MV[options.corner]
    amp = tank_mv / 2e3
    (folder / "swing.sp").write_text(DECK.format(amp=amp, fout=FOUT, tail=TAIL_V[options.corner][0]))
    print(f"swing at {options.corner}: {tank_mv:g} mV differential tank drive from '{run}', "
          f"{FOUT / 1e9:g} GHz, BBIAS from the drawn bias's extraction", flush=True)

    # Run and report
    try:
        text = spice.run("swing.sp", folder)
    except spice.SimulationError as problem:
        raise SystemExit(f"swing: {problem}")
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise SystemExit(f"swing: no mixer swing in {folder / 'ngspice.log'}")
    supply = re.search(r"^supply_ma\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if supply:
        print(f"swing: buffer and bias supply {float(supply.group(1)):.3f} mA")
    # Report each tank node's load, and the worse of the two as the figure
    load = {}
    for name in ("tankp_ff", "tankp_kohm", "tankn_ff", "tankn_kohm"):
        value = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not value:
            raise SystemExit(f"swing: no {name} in {folder / 'ngspice.log'}")
        load[name] = float(value.group(1))
    for node in ("tankp", "tankn"):
        print(f"swing: {node.upper()} load {load[node + '_ff']:.4g} fF, {load[node + '_kohm']:.4g} kohm "
              f"at {options.corner}, {FOUT / 1e9:g} GHz")
    print(f"tank_ff = {max(load['tankp_ff'], load['tankn_ff']):.4g}")
    print(f"tank_kohm = {min(load['tankp_kohm'], load['tankn_kohm']):.4g}")
    print(f"swing_mv = {float(found[0]) * 1e3:.4g}")


if __name__ == "__main__":
    main()
