"""Waveform figures of the lock bench"""
import numpy as np

from sneld import lock


class MeasureError(ValueError):
    pass


def window(time, start, stop):
    if start < time[0] or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns outside the run "
                           f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return (time >= start) & (time <= stop)


def component(time, wave, frequency, start, stop):
    """Peak amplitude of the Fourier component at a frequency over a window."""
    inside = window(time, start, stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("fewer than 8 points in the window")
    t = time[inside]
    w = wave[inside] - np.trapezoid(wave[inside], t) / (t[-1] - t[0])
    span = t[-1] - t[0]
    inphase = np.trapezoid(w * np.cos(2 * np.pi * frequency * t), t)
    quadrature = np.trapezoid(w * np.sin(2 * np.pi * frequency * t), t)
    return float(2 * np.hypot(inphase, quadrature) / span)


def frequency(time, wave, start, stop):
    """Mean frequency of a wave's rising zero crossings over a window."""
    inside = window(time, start, stop)
    crossings = lock.rising(time[inside], wave[inside])
    if len(crossings) < 3:
        raise MeasureError("fewer than three rising crossings in the window")
    return float((len(crossings) - 1) / (crossings[-1] - crossings[0]))


def settled(time, wave, frequency, stop, span=1e-9, tolerance=0.02):
    """Amplitude at a frequency over the last span, and whether the span before it agrees within tolerance."""
    last = component(time, wave, frequency, stop - span, stop)
    before = component(time, wave, frequency, stop - 2 * span, stop - span)
    if last <= 0:
        raise MeasureError("no swing in the last window")
    return last, abs(last - before) <= tolerance * last


def mean(time, wave, start, stop):
    inside = window(time, start, stop)
    t = time[inside]
    return float(np.trapezoid(wave[inside], t) / (t[-1] - t[0]))


def spread(time, wave, start, stop):
    """Largest less smallest value over a window."""
    inside = window(time, start, stop)
    return float(np.max(wave[inside]) - np.min(wave[inside]))


def largest(time, start, stop, pairs):
    """Largest absolute difference over a window among (name, a, b) node pairs."""
    inside = window(time, start, stop)
    best = ("", -1.0)
    for name, high, low in pairs:
        value = float(np.max(np.abs(high[inside] - low[inside])))
        if value > best[1]:
            best = (name, value)
    return best
