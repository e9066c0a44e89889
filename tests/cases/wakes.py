"""Waking divided waves for the wake-up tests"""
import numpy as np

FIN = 40e9
EDGE = 2e-9
STOP = 25e-9
STEP = 0.5e-12


def write(path, vectors):
    names = list(vectors)
    count = len(vectors["time"])
    header = ["Title: waking wave", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + data)
    return path


def ramp(time, start, rise):
    """0 before start, 1 from start + rise, linear between."""
    return np.clip((time - start) / rise, 0.0, 1.0)


def case(path, amplitude_ns, phase_ns, stop=STOP, drop=None):
    """Output that grows linearly to full swing amplitude_ns after the edge, and whose
    phase error falls linearly from 90 degrees to none phase_ns after the edge."""
    time = np.arange(0, stop + STEP / 2, STEP)
    source = 0.4 * np.sin(2 * np.pi * FIN * time)
    envelope = 1e-4 + 0.3 * ramp(time, EDGE, amplitude_ns * 1e-9)
    offset = np.radians(90.0) * (1 - ramp(time, EDGE, phase_ns * 1e-9))
    output = envelope * np.sin(np.pi * FIN * time + 0.3 + offset)
    vectors = {"time": time, "v(inp)": source, "v(outp)": output / 2, "v(outn)": -output / 2}
    if drop:
        del vectors[drop]
    return write(path, vectors)
