"""Device sweeps for the gm/ID tables"""
import argparse
import pathlib
import sys

from sneld import spice

LENGTHS = [0.13e-6, 0.2e-6, 0.3e-6, 0.5e-6, 1.0e-6]
WIDTH = 10e-6
FINGERS = 10
DRAIN = [0.3, 0.6, 0.9, 1.2]
VALUES = ["ids", "gm", "gds", "cgg", "cdd", "cgd", "cgs"]


def deck(device, length, corner):
    sign = -1 if device == "pmos" else 1
    name = f"sg13_lv_{device}"
    probe = f"@n.xm.n{name}"
    saves = " ".join(f"{probe}[{value}]" for value in VALUES)
    return f"""{device} sweep at l={length * 1e6:g}u
.include header.sp

* Sources
vg g 0 0
vd d 0 {sign * DRAIN[0]}

* Device
xm d g 0 0 {name} w={WIDTH} l={length} ng={FINGERS}

.control
save {saves}
dc vg 0 {sign * 1.2} {sign * 0.01} vd {sign * DRAIN[0]} {sign * DRAIN[-1]} {sign * 0.3}
write {device}_{int(round(length * 1e9))}n.raw
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/tables")
    options = parser.parse_args()
    folder = pathlib.Path(options.out) / options.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(spice.header(options.corner))
    for device in ("nmos", "pmos"):
        for length in LENGTHS:
            name = f"{device}_{int(round(length * 1e9))}n"
            print(f"sweep {name} at {options.corner}", flush=True)
            (folder / f"{name}.sp").write_text(deck(device, length, options.corner))
            spice.run(f"{name}.sp", folder, log=f"{name}.log")
            if not (folder / f"{name}.raw").exists():
                raise spice.SimulationError(f"{name}: no raw file written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
