"""Kit headers and ngspice runs"""
import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sneld.limits.toml"
CROSSINGS = ROOT / "tune" / "crossings.toml"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
IP = ROOT / "ip"
CELLS = ["sneld_input", "sneld_bias", "sneld_buffer", "sneld_decap"]
EXTRACTED = ROOT / "build" / "extracted"
CORE = EXTRACTED / "sneld_core_fingers.spice"
BIAS = EXTRACTED / "sneld_bias_fingers.spice"
DRAWN = {"sneld_bias": BIAS, "sneld_input": EXTRACTED / "sneld_input.spice", "sneld_decap": EXTRACTED / "sneld_decap.spice"}
LEVELS = ["sneld_coil", "sneld_drawn", "sneld"]
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FLAT = re.compile(r"(\.xdrawn\.)(x\w+\.[\w.]+)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def defined(path, seen=None):
    """Names of the subcircuits that a netlist and its includes define."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path)
    if path in seen or not path.is_file():
        return set()
    seen.add(path)
    text = path.read_text(errors="replace")
    names = {name.lower() for name in SUBCKT.findall(text)}
    for target in INCLUDE.findall(text):
        names |= defined(path.parent / target.strip("'\""), seen)
    return names


def flat_drawn(folder):
    """Whether a run folder's netlist holds the drawn part as one flat extraction."""
    top = pathlib.Path(folder) / "top.spice"
    return top.is_file() and "sneld_drawn.sp" not in top.read_text()


def flat_probes(text):
    """Write the drawn part's inner nets as the flat extraction names them (xcore.n becomes xcore_n)."""
    return FLAT.sub(lambda match: match.group(1) + match.group(2).replace(".", "_"), text)


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SimulationError(f"no ihp-sg13g2 ngspice models under {root}")
    return path


def corner(name):
    """Return the corner entry of the limits file, or of the crossings file for a crossing."""
    for source in (LIMITS, CROSSINGS):
        with open(source, "rb") as handle:
            for entry in tomllib.load(handle)["corner"]:
                if entry["name"] == name:
                    return entry
    raise SimulationError(f"corner {name} is in neither {LIMITS.name} nor {CROSSINGS.name}")


def header(name, fin=None, temp=None):
    """Write the model lines that signoff gives a bench at this corner, or at a crossing's temperature."""
    entry = corner(name)
    models = kit() / "models"
    res = {"wcs": "res_wcs", "bcs": "res_bcs"}.get(entry.get("res"), "res_typ")
    cap = {"wcs": "cap_wcs", "bcs": "cap_bcs"}.get(entry.get("cap"), "cap_typ")
    hbt = {"wcs": "hbt_wcs", "bcs": "hbt_bcs"}.get(entry.get("hbt"), "hbt_typ")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{entry['process']}",
        f".lib {models}/cornerMOShv.lib mos_{entry['process']}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".lib {models}/cornerHBT.lib {hbt}",
        f".lib {models}/cornerDIO.lib dio_{entry['process']}",
        ".option seed=1",
        f".temp {entry['temp'] if temp is None else temp}",
        f".param vdd={entry['vdd']}",
    ]
    for key, value in entry.get("params", {}).items():
        lines.append(f".param {key}={value}")
    if fin is not None:
        lines.append(f".param fin={fin}")
    return "\n".join(lines) + "\n"


def cells_file(folder, wiring=None):
    """The netlist that holds the core: the given one, or with wiring its wired copy in folder."""
    given = os.environ.get("SIGNOFF_NETLIST") if os.environ.get("SIGNOFF_HEADER") else None
    source = pathlib.Path(given) if given else CORE
    if not wiring:
        return source
    from sneld import wires
    try:
        return wires.wired_netlist(source, folder, wiring)
    except wires.WiringError as problem:
        raise SimulationError(f"wiring: {problem}") from None


def bench_files(folder, corner=None, fin=None, temp=None, wiring=None):
    """Write corner.spice, netlist.spice and top.spice into a run folder.

    Under signoff the header and the cells come from $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST; otherwise they are made here from the limits file, ip/
    and the drawn core's extraction that make extract writes. With wiring
    (typ or high) the core carries the layout's path table in series.
    Returns the netlist that holds the core.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    given_header = os.environ.get("SIGNOFF_HEADER")
    given_cells = os.environ.get("SIGNOFF_NETLIST")
    if given_header and given_cells:
        # Drop the settings corner's name, a string that ngspice can't read as a parameter
        lines = pathlib.Path(given_header).read_text().splitlines(keepends=True)
        kept = [line for line in lines if not line.lower().startswith(".param settings=")]
        if len(kept) == len(lines):
            (folder / "corner.spice").write_text(f".include {given_header}\n")
        else:
            (folder / "corner.spice").write_text("".join(kept))
        cells = cells_file(folder, wiring)
        (folder / "netlist.spice").write_text(f".include {cells}\n")
        # A given netlist that holds a level (the extracted sneld_drawn) replaces its schematic
        have = defined(given_cells)
        levels = [level for level in LEVELS if level not in have]
    else:
        levels = LEVELS
        (folder / "corner.spice").write_text(header(corner, fin, temp))
        for drawn in (CORE, *DRAWN.values()):
            if not drawn.is_file():
                raise SimulationError(f"{drawn.relative_to(ROOT)} is missing; run make extract")
        cells = cells_file(folder, wiring)
        text = f".include {cells}\n" + "".join(f".include {DRAWN.get(cell, IP / (cell + '.sp'))}\n" for cell in CELLS)
        (folder / "netlist.spice").write_text(text)
    (folder / "top.spice").write_text("".join(f".include {IP / level}.sp\n" for level in levels))
    return cells


def block_files(folder, corner, cell):
    """Write corner.spice and netlist.spice for a testbench of one block.

    Under signoff they include $SIGNOFF_HEADER and $SIGNOFF_NETLIST; otherwise they
    hold the corner's header and the block's schematic in ip/.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    given_header = os.environ.get("SIGNOFF_HEADER")
    given_cells = os.environ.get("SIGNOFF_NETLIST")
    if given_header and given_cells:
        (folder / "corner.spice").write_text(f".include {given_header}\n")
        (folder / "netlist.spice").write_text(f".include {given_cells}\n")
    else:
        (folder / "corner.spice").write_text(header(corner))
        (folder / "netlist.spice").write_text(f".include {IP / (cell + '.sp')}\n")


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's compiled models."""
    osdi = kit() / "osdi"
    text = "set num_threads=1\nset ngbehavior=hsa\n"
    text += "".join(f"osdi '{osdi / name}'\n" for name in OSDI)
    (pathlib.Path(folder) / ".spiceinit").write_text(text)


def run(deck, folder, log="ngspice.log", timeout=None):
    """Run one batch ngspice job in folder and fail on any sign of trouble."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        spiceinit(folder)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=timeout)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    lowered = text.lower()
    for sign in ("timestep too small", "aborted", "simulation(s) aborted",
                 "error:", "fatal", "no such file", "could not find"):
        if sign in lowered:
            raise SimulationError(f"ngspice reports '{sign}' in {folder / log}")
    failed = [line for line in text.splitlines() if line.strip().startswith("meas") and "failed" in line]
    if failed:
        raise SimulationError(f"a measure failed: {failed[0].strip()} in {folder / log}")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}, see {folder / log}")
    return text
