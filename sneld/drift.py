"""Free-running offset of recorded settings at another temperature"""
import argparse

import numpy as np

from sneld import setting


def curve(corner, band, folder=setting.FOLDER):
    """VTUNE and free-running GHz of one band's recorded sweep, in VTUNE order."""
    points = sorted((vtune, free) for row_band, vtune, free in setting.free_running(corner, folder) if row_band == band)
    if len(points) < 2:
        raise setting.SettingError(f"band {band} has fewer than two free-running rows at corner {corner}")
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def offsets(source, running, folder=setting.FOLDER, mark_outside=False):
    """Input-frequency offset of each lock setting recorded at source, when run at running.

    The offset is twice the running corner's free-running frequency at the setting's band
    and VTUNE, less the locked input frequency. A setting outside the running corner's
    swept VTUNE span is an error, never an extrapolation, unless mark_outside is set:
    then its offset is None.
    """
    result = []
    for row in setting.rows(source, folder):
        if row["kind"] != "lock":
            continue
        band, vtune, fin = int(row["band"]), float(row["vtune_v"]), float(row["fin_ghz"])
        grid, free = curve(running, band, folder)
        if not grid[0] - 1e-9 <= vtune <= grid[-1] + 1e-9:
            if mark_outside:
                result.append({"fin_ghz": fin, "band": band, "vtune_v": vtune, "offset_ghz": None})
                continue
            raise setting.SettingError(f"VTUNE {vtune:.3f} V of {fin:.3f} GHz at {source} is outside "
                                       f"{running}'s sweep of band {band}")
        result.append({"fin_ghz": fin, "band": band, "vtune_v": vtune,
                       "offset_ghz": 2 * float(np.interp(vtune, grid, free)) - fin})
    return result


def by_band(rows):
    """Smallest and largest offset of each band, over the settings that have one."""
    bands = {}
    for row in (row for row in rows if row["offset_ghz"] is not None):
        low, high = bands.get(row["band"], (row["offset_ghz"], row["offset_ghz"]))
        bands[row["band"]] = (min(low, row["offset_ghz"]), max(high, row["offset_ghz"]))
    return dict(sorted(bands.items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settings", default="ss_cold", help="corner whose recorded settings are run")
    parser.add_argument("--running", default="ss_hot", help="corner that they are run at")
    options = parser.parse_args()
    rows = offsets(options.settings, options.running)
    print(f"settings of {options.settings} run at {options.running}, input offset in GHz")
    for row in rows:
        print(f"  {row['fin_ghz']:7.3f} GHz  band {row['band']}  VTUNE {row['vtune_v']:.3f} V  "
              f"{row['offset_ghz']:+.3f}")
    for band, (low, high) in by_band(rows).items():
        print(f"band {band}: {low:+.3f} to {high:+.3f} GHz")


if __name__ == "__main__":
    main()
