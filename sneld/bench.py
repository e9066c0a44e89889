"""Testbench run folders and decks"""
import os
import pathlib
import resource
import shutil

import numpy as np

from sneld import free, raw, spice

BENCHES = spice.ROOT / "benches"
DECK = BENCHES / "lock.sp"
STOP = 15e-9


class BenchError(RuntimeError):
    pass


def vector(plot, name):
    """Real part of one vector of a plot, under its flat name on a whole drawn extraction."""
    for key in (name, spice.flat_probes(name)):
        if key in plot:
            return np.real(plot[key])
    raise BenchError(f"the raw file has no vector {name}")


def vdd_at(corner):
    """Supply of a corner, as signoff sets it or from the limits and crossings files."""
    return float(os.environ.get("SIGNOFF_VDD") or spice.corner(corner)["vdd"])


def write_setting(folder, parameters):
    """Write the deck's setting.spice, one .param line a parameter."""
    text = "".join(f".param {key}={value}\n" for key, value in parameters.items())
    (pathlib.Path(folder) / "setting.spice").write_text(text)


def run_deck(folder, deck):
    """Copy a deck into folder, run it and return its last plot and CPU seconds."""
    folder, deck = pathlib.Path(folder), pathlib.Path(deck)
    shutil.copy(deck, folder / deck.name)

    # Rename the drawn part's inner probes when its whole extraction stands in for the schematic
    if spice.flat_drawn(folder):
        copy = folder / deck.name
        copy.write_text(spice.flat_probes(copy.read_text()))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(deck.name, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return raw.read(folder / f"{deck.stem}.raw"), cpu


def simulate(folder, corner, fin, band, vtune, emf, stop=STOP, deck=DECK, wiring=None):
    """Run the lock deck, or one that takes the same setting, once in folder."""
    folder = pathlib.Path(folder)
    spice.bench_files(folder, corner, fin, wiring=wiring)
    write_setting(folder, {"band": band, "vtune": vtune, "emf": emf, "flo": fin, "stop": stop})
    return run_deck(folder, deck)


def free_running(folder, corner, fin, band, vtune, stop=STOP):
    """Frequency, swing and tank peak of the lock deck with its input at rest."""
    plot, _ = simulate(folder, corner, fin, band, vtune, 0.0, stop=stop)
    return free.judge(vector(plot, "time"), vector(plot, "v(xdut.tankp)"), vector(plot, "v(xdut.tankn)"), stop)
