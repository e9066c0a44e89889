"""gm/ID tables from the device sweeps"""
import pathlib

import numpy as np

from sneld import raw

WIDTH = 10e-6


class TableError(ValueError):
    pass


class Table:
    """One device and length: figures against gm/ID at each drain voltage."""

    def __init__(self, path, device="nmos", drain=0, segments=4):
        plot = raw.read(path)
        points = plot["_points"]
        if points % segments:
            raise TableError(f"{path}: {points} points do not split into {segments} drain steps")
        size = points // segments
        plot = {key: value[drain * size:(drain + 1) * size]
                for key, value in plot.items() if not key.startswith("_")}
        prefix = f"@n.xm.nsg13_lv_{device}"
        try:
            self.vgs = np.abs(np.real(plot["v(g)"])) if "v(g)" in plot else None
            self.ids = np.abs(np.real(plot[f"i({prefix}[ids])"]))
            self.gm = np.abs(np.real(plot[f"{prefix}[gm]"]))
            self.gds = np.abs(np.real(plot[f"{prefix}[gds]"]))
            self.cgg = np.abs(np.real(plot[f"{prefix}[cgg]"]))
            self.cdd = np.abs(np.real(plot[f"{prefix}[cdd]"]))
        except KeyError as missing:
            raise TableError(f"{path}: no vector {missing}") from None
        if len(self.ids) == 0 or not np.all(np.isfinite(self.ids)):
            raise TableError(f"{path}: empty or non-finite drain current")
        self.path = path

    def at(self, gm_id, figure):
        """Interpolate a figure per unit width at a gm/ID in the strong-to-moderate range."""
        ratio = self.gm / np.maximum(self.ids, 1e-30)
        values = {
            "id_w": self.ids / WIDTH,
            "gm_gds": self.gm / np.maximum(self.gds, 1e-30),
            "ft": self.gm / (2 * np.pi * np.maximum(self.cgg, 1e-30)),
            "cgg_w": self.cgg / WIDTH,
            "cdd_w": self.cdd / WIDTH,
        }
        if figure not in values:
            raise TableError(f"unknown figure {figure}")
        usable = (self.ids > 1e-9 * WIDTH / 1e-6) & (ratio < 30)
        if not np.any(usable):
            raise TableError(f"{self.path}: no usable bias points")
        order = np.argsort(ratio[usable])
        x = ratio[usable][order]
        if gm_id < x[0] or gm_id > x[-1]:
            raise TableError(f"gm/ID {gm_id} outside {x[0]:.2f} to {x[-1]:.2f}")
        return float(np.interp(gm_id, x, values[figure][usable][order]))


def worst(values, figure_is_low_bad=True):
    """Pick the worst of named figures: the lowest, or the highest when high is bad."""
    if not values:
        raise TableError("no figures to pick from")
    pick = min if figure_is_low_bad else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def load(folder, device, length_nm, drain=0):
    path = pathlib.Path(folder) / f"{device}_{length_nm}n.raw"
    return Table(path, device, drain)
