"""Free-running points of the tuning sweep"""
import numpy as np

from sneld import measure

SPAN = 1e-9
TOLERANCE = 0.02
EDGE_GHZ = 0.05


def judge(time, tank_p, tank_n, stop, span=SPAN):
    """Frequency, swing and tank peak of a free-running run, and whether its swing has settled."""
    tank = tank_p - tank_n
    free = measure.frequency(time, tank, stop - span, stop)
    swing, steady = measure.settled(time, tank, free, stop, span, TOLERANCE)
    inside = time >= stop - span
    return {"free_ghz": free / 1e9, "swing_v": swing, "settled": steady,
            "peak_v": float(max(tank_p[inside].max(), tank_n[inside].max()))}


def segments(points):
    """Runs of neighbouring usable points of one band, in VTUNE order."""
    runs, current = [], []
    for point in sorted(points, key=lambda p: p["vtune"]):
        if point["usable"]:
            current.append(point)
        else:
            if len(current) >= 2:
                runs.append(current)
            current = []
    if len(current) >= 2:
        runs.append(current)
    return runs


def choose(sweep, target_ghz, bands=range(4), edge_ghz=EDGE_GHZ):
    """Band and VTUNE whose free-running output is the target, nearest the middle of its usable span.

    Only neighbouring usable points are interpolated, so a refused point is never bridged.
    A target outside every span takes the nearest band end if that end lies within
    edge_ghz, a part of the half lock range.
    """
    best = None
    for band in bands:
        for run in segments([p for p in sweep if p["band"] == band]):
            volts = np.array([p["vtune"] for p in run])
            ghz = np.array([p["free_ghz"] for p in run])
            order = np.argsort(ghz)
            if not ghz[order][0] <= target_ghz <= ghz[order][-1]:
                continue
            vtune = float(np.interp(target_ghz, ghz[order], volts[order]))
            middle = abs(vtune - (volts[0] + volts[-1]) / 2) / (volts[-1] - volts[0])
            if best is None or middle < best[2]:
                best = (band, vtune, middle)
    if best is None:
        return nearest_end(sweep, target_ghz, bands, edge_ghz)
    return best[0], round(best[1], 3)


def nearest_end(sweep, target_ghz, bands, edge_ghz):
    """The usable span end nearest the target, if it lies within edge_ghz."""
    ends = []
    for band in bands:
        for run in segments([p for p in sweep if p["band"] == band]):
            for point in (run[0], run[-1]):
                ends.append((abs(point["free_ghz"] - target_ghz), band, point["vtune"]))
    if not ends or min(ends)[0] > edge_ghz:
        return None
    _, band, vtune = min(ends)
    return band, round(vtune, 3)


def offset(sweep, band, vtune, target_ghz):
    """Target less the free-running output that a band gives at a VTUNE, interpolated in its sweep."""
    points = sorted((p["vtune"], p["free_ghz"]) for p in sweep if p["band"] == band and p["usable"])
    if not points:
        raise ValueError(f"band {band} has no usable point")
    volts, ghz = zip(*points)
    return target_ghz - float(np.interp(vtune, volts, ghz))
