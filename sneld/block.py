"""Run folders of the block testbenches"""
import argparse
import os
import pathlib
import re

from sneld import spice

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def options(description, extra=None):
    """Parse a block testbench's corner and run folder, as signoff gives them or by hand."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    if extra:
        extra(parser)
    return parser.parse_args()


def folder(options, name):
    """The run folder, by default build/NAME/CORNER, made if it is missing."""
    path = pathlib.Path(options.folder or spice.ROOT / "build" / name / options.corner)
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(name, path, deck, wanted):
    """Write and run a block deck, and return the figures that it must print, by name."""
    (pathlib.Path(path) / f"{name}.sp").write_text(deck)
    try:
        text = spice.run(f"{name}.sp", path)
    except spice.SimulationError as problem:
        raise SystemExit(f"{name}: {problem}")
    figures = {key: float(value) for key, value in FIGURE.findall(text) if key in wanted}
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise SystemExit(f"{name}: no {', '.join(missing)} in {pathlib.Path(path) / 'ngspice.log'}")
    return figures
