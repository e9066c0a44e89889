"""Divided waves for the lock detector tests"""
import numpy as np

FIN = 40e9
STOP = 15e-9
STEP = 0.5e-12


def write(path, time, source, output, cut=0):
    vectors = {"time": time, "v(inp)": source, "v(outp)": output / 2, "v(outn)": -output / 2}
    names = list(vectors)
    header = ["Title: divided wave", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + data[:len(data) - cut])
    return path


def case(path, kind, stop=STOP):
    time = np.arange(0, stop + STEP / 2, STEP)
    source = 0.4 * np.sin(2 * np.pi * FIN * time)
    phase = np.pi * FIN * time + 0.3
    if kind == "skip":
        phase = phase - np.where(time > 12e-9, 2 * np.pi, 0) * np.clip((time - 12e-9) / 50e-12, 0, 1)
    if kind == "drift":
        phase = np.pi * FIN * 1.003 * time + 0.3
    if kind == "jump":
        phase = phase + np.where(time > 12e-9, np.pi, 0)
    output = 0.3 * np.sin(phase)
    if kind == "inverted":
        output = -output
    return write(path, time, source, output, cut=8000 if kind == "truncated" else 0)
