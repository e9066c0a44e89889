"""Wake-up time of the divider"""
import numpy as np

from sneld import bench, lock, measure, raw

DECK = bench.BENCHES / "wake.sp"
STOP = 25e-9
EDGE = 2e-9
FINAL = 5e-9
PHASE_DEG = 10.0
AMPLITUDE = 0.9
LEAST_CYCLES = 20


class WakeError(ValueError):
    pass


def cycles(time, source, output):
    """Start time, phase against alternate input crossings and amplitude of each output cycle."""
    inputs = lock.rising(time, source - np.mean(source))
    starts = lock.rising(time, output)
    if len(inputs) < 2 or len(starts) < 2:
        raise WakeError("fewer than two input or output crossings")

    # Phase the crossings by the input crossings' own count, so that only alternate ones line up
    index = np.searchsorted(inputs, starts, side="right") - 1
    inside = (index >= 0) & (index < len(inputs) - 1)
    index = np.where(inside, index, 0)
    fraction = (starts - inputs[index]) / (inputs[index + 1] - inputs[index])
    phase = np.where(inside, np.mod(180.0 * (index + fraction), 360.0), np.nan)

    # Take each cycle's amplitude as half its peak-to-peak
    edges = np.searchsorted(time, starts)
    amplitude = np.array([(np.max(output[a:b]) - np.min(output[a:b])) / 2 if b > a else 0.0
                          for a, b in zip(edges[:-1], edges[1:])])
    return starts[:-1], phase[:-1], amplitude


def settle(time, source, output, edge, stop, final=FINAL):
    """Seconds from the enable edge until phase and amplitude stay near their final values to the end."""
    if len(time) < 2:
        raise WakeError("fewer than two time points")
    if not lock.reaches(time, stop):
        raise WakeError(f"transient ends at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    if stop - final <= edge:
        raise WakeError(f"the final {final * 1e9:.1f} ns window starts before the enable edge")

    starts, phase, amplitude = cycles(time, source, output)
    last = (starts >= stop - final) & ~np.isnan(phase)
    if np.count_nonzero(last) < LEAST_CYCLES:
        raise WakeError(f"{np.count_nonzero(last)} output cycles in the final window, fewer than {LEAST_CYCLES}")

    # Take the final phase as a circular mean, since it may sit near 0 or 360 degrees
    angle = np.radians(phase[last])
    final_phase = np.degrees(np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))))
    final_amplitude = np.mean(amplitude[last])
    if final_amplitude <= 0:
        raise WakeError("no output swing in the final window")

    # Find the last cycle after the edge that misses either condition
    error = np.abs(np.mod(phase - final_phase + 180.0, 360.0) - 180.0)
    good = (error <= PHASE_DEG) & (amplitude >= AMPLITUDE * final_amplitude)
    after = starts >= edge
    bad = np.nonzero(after & ~good)[0]
    if len(bad) == 0:
        first = np.nonzero(after)[0][0]
        return max(starts[first] - edge, 0.0)
    if bad[-1] + 1 >= len(starts):
        raise WakeError("the output misses its final phase or amplitude at the end of the run")
    return float(starts[bad[-1] + 1] - edge)


def judge(path, edge, stop, source="v(inp)", plus="v(outp)", minus="v(outn)"):
    time, wave, high, low = raw.vectors(path, ["time", source, plus, minus], WakeError)
    return settle(time, wave, high - low, edge, stop)


def simulate(folder, corner, fin, band, vtune, emf, stop=STOP):
    """Run the wake deck once in folder and return its plot and CPU seconds."""
    return bench.simulate(folder, corner, fin, band, vtune, emf, stop, deck=DECK)


def figures(plot, fin, stop=STOP):
    """Settling time after the enable edge and the final output swing of a wake run."""
    time, source = bench.vector(plot, "time"), bench.vector(plot, "v(inp)")
    output = bench.vector(plot, "v(outp)") - bench.vector(plot, "v(outn)")
    result = {"settle_ns": 1e9 * settle(time, source, output, EDGE, stop)}
    result["output_mv"] = 1e3 * measure.component(time, output, fin / 2, stop - FINAL, stop)
    return result
