"""Figures of a locked run"""
import numpy as np

from sneld import lock, measure
from sneld.bench import STOP, BenchError, vector

GATE_MV = 400.0
GATE_TOLERANCE = 0.05

# Mean TAIL voltage (V) over the last 2 ns of the lock testbench at the recorded settings:
# 41.0 GHz in band 2 for the whole tail, 43.5 GHz in band 3 for the trimmed one
TAIL_V = {"ss_hot": (0.323, 0.377), "ss_cold": (0.344, 0.403), "tt": (0.458, 0.520), "ff_hot": (0.565, 0.632)}


def stress_pairs(plot):
    """Terminal pairs of every thin-oxide device of the core and buffer."""
    v = {name: vector(plot, f"v({name})") for name in (
        "xdut.tankp", "xdut.tankn", "xdut.xdrawn.tail", "xdut.xdrawn.gate", "vtune",
        "xdut.xdrawn.xbuffer.source", "outp", "outn")}
    ground = np.zeros_like(v["vtune"])
    tp, tn = v["xdut.tankp"], v["xdut.tankn"]
    pairs = [
        ("pair drain-source", tp, v["xdut.xdrawn.tail"]), ("pair drain-source", tn, v["xdut.xdrawn.tail"]),
        ("pair gate-drain", tp, tn),
        ("switch gate-source", v["xdut.xdrawn.gate"], tn), ("switch gate-drain", v["xdut.xdrawn.gate"], tp),
        ("varactor gate-channel", tp, v["vtune"]), ("varactor gate-channel", tn, v["vtune"]),
        # The buffer's pair takes its gates straight from the tank, over a common source
        ("buffer gate-drain", tn, v["outp"]), ("buffer gate-drain", tp, v["outn"]),
        ("buffer gate-source", tn, v["xdut.xdrawn.xbuffer.source"]),
        ("buffer gate-source", tp, v["xdut.xdrawn.xbuffer.source"]),
        ("buffer drain-source", v["outp"], v["xdut.xdrawn.xbuffer.source"]),
        ("buffer drain-source", v["outn"], v["xdut.xdrawn.xbuffer.source"]),
        ("buffer tail drain-source", v["xdut.xdrawn.xbuffer.source"], ground),
    ]
    # The whole drawn extraction names the band 1 twins' nodes by place only, so they drop out there
    bank = {}
    for name in ("p0", "n0", "g0", "p1a", "n1a", "p1b", "n1b", "g1"):
        try:
            bank[name] = vector(plot, f"v(xdut.xdrawn.xcore.xtuning_{name})")
        except BenchError:
            print(f"stress: no vector for bank node {name}, left out", flush=True)
    for drain, source, gate in (("p0", "n0", "g0"), ("p1a", "n1a", "g1"), ("p1b", "n1b", "g1")):
        if all(name in bank for name in (drain, source, gate)):
            pairs += [("bank gate-drain", bank[drain], bank[gate]),
                      ("bank gate-source", bank[source], bank[gate]),
                      ("bank drain-source", bank[drain], bank[source])]
    bulk = [("tank to bulk", tp, ground), ("tank to bulk", tn, ground),
            ("gate to bulk", v["xdut.xdrawn.gate"], ground)]
    bulk += [("bank node to bulk", bank[name], ground) for name in ("p0", "n0", "p1a", "n1a", "p1b", "n1b")
             if name in bank]
    return pairs, bulk


def figures(plot, fin, vdd, stop=STOP):
    """Judge lock and measure the lock deck's figures over the last 100 output cycles."""
    time = vector(plot, "time")
    output = vector(plot, "v(outp)") - vector(plot, "v(outn)")
    result = {"drift_deg": lock.drift(time, vector(plot, "v(inp)"), output, fin, stop)}
    start = time[-1] - lock.CYCLES * 2 / fin
    mixer = vector(plot, "v(mgp)") - vector(plot, "v(mgn)")
    result["swing_mv"] = 1e3 * measure.component(time, mixer, fin / 2, start, time[-1])
    result["gate_mv"] = 1e3 * measure.component(time, vector(plot, "v(xdut.xdrawn.gate)"), fin, start, time[-1])
    result["power_mw"] = -1e3 * vdd * measure.mean(time, vector(plot, "i(vsupply)"), start, time[-1])
    result["supply_ripple_mv"] = 1e3 * measure.component(time, vector(plot, "v(vdd)"), fin, start, time[-1])
    result["vtune_ripple_mv"] = 1e3 * measure.spread(time, vector(plot, "v(vtune)"), start, time[-1])
    tank = vector(plot, "v(xdut.tankp)") - vector(plot, "v(xdut.tankn)")
    result["tank_mv"] = 1e3 * measure.component(time, tank, fin / 2, start, time[-1])
    pairs, bulk = stress_pairs(plot)
    result["stress_where"], result["stress_v"] = measure.largest(time, start, time[-1], pairs)
    result["bulk_where"], result["bulk_v"] = measure.largest(time, start, time[-1], bulk)
    return result


def gate_check(result):
    """Refuse a run whose gate amplitude is more than 5% off 400 mV."""
    error = abs(result["gate_mv"] - GATE_MV) / GATE_MV
    if error > GATE_TOLERANCE:
        raise BenchError(f"gate amplitude {result['gate_mv']:.1f} mV is {100 * error:.1f}% off {GATE_MV:.0f} mV; "
                         "the recorded EMF no longer fits this circuit")
