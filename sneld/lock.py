"""Lock detector for the divide-by-two"""
import argparse
import sys

import numpy as np

from sneld import raw

CYCLES = 100


class LockError(ValueError):
    pass


def rising(time, wave):
    """Interpolated rising zero crossings of a wave."""
    below = wave[:-1] < 0
    above = wave[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -wave[index] / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def reaches(time, stop):
    """Whether a transient ran to its requested stop, within one time step."""
    return len(time) >= 2 and stop - time[-1] <= max(time[-1] - time[-2], 1e-15)


def drift(time, source, output, fin, stop):
    """Largest less smallest output phase against alternate input crossings, in degrees."""
    if len(time) < 2:
        raise LockError("fewer than two time points")
    if not reaches(time, stop):
        raise LockError(f"transient ends at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    inputs = rising(time, source - np.mean(source))
    outputs = rising(time, output)
    if len(outputs) < CYCLES + 1:
        raise LockError(f"{len(outputs)} output crossings, fewer than {CYCLES + 1}")
    window = outputs[-CYCLES:]
    before = np.nonzero(inputs <= window[0])[0]
    if len(before) == 0:
        raise LockError("no input crossing before the window")
    first = before[-1]
    pairs = first + 2 * np.arange(CYCLES)
    if pairs[-1] >= len(inputs):
        raise LockError("input crossings end inside the window")
    period = 2.0 / fin
    phase = (window - inputs[pairs]) / period * 360.0
    return float(phase.max() - phase.min())


def judge(path, fin, stop, source="v(inp)", plus="v(outp)", minus="v(outn)"):
    time, wave, high, low = raw.vectors(path, ["time", source, plus, minus], LockError)
    return drift(time, wave, high - low, fin, stop)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--fin", type=float, required=True)
    parser.add_argument("--stop", type=float, default=15e-9)
    options = parser.parse_args()
    print(f"drift_deg = {judge(options.raw, options.fin, options.stop):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
