"""Wiring resistance in a copy of the extracted core"""
import hashlib
import json
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "build" / "layout" / "sneld_core_paths.json"
LAYOUT = ROOT / "build" / "layout" / "sneld_core.gds"
CELL = "sneld_core"
COLUMNS = ("typ", "high")

PATHS = ["switch", "pair_drain", "pair_gate", "pair_source", "bank", "varactor"]
TANKS = {"TANKP": "tankp", "TANKN": "tankn"}
OTHER = {"TANKP": "TANKN", "TANKN": "TANKP"}
BANK_UNITS = 3


class WiringError(RuntimeError):
    pass


class Device:
    """One X line of the netlist, with its terminals before the model name."""

    def __init__(self, index, words):
        self.index = index
        self.name = words[0]
        position = max(i for i, word in enumerate(words) if "=" not in word)
        self.written = words[position]
        self.model = self.written.lower()
        self.terminals = words[1:position]
        self.params = words[position + 1:]

    def line(self):
        return " ".join([self.name, *self.terminals, self.written, *self.params])


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(lines):
    devices = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "xX" and len(words) >= 3:
            devices.append(Device(index, words))
    return devices


def nmos(device):
    return device.model == "sg13_lv_nmos" and len(device.terminals) == 4


def expect(path, found, count):
    if len(found) != count:
        names = ", ".join(device.name for device in found) or "none"
        raise WiringError(f"{path}: expected {count} device(s), found {len(found)} ({names})")


def switch_taps(devices):
    found = [d for d in devices if nmos(d) and d.terminals[1] == "GATE"
             and sorted(d.terminals[0::2]) == ["TANKN", "TANKP"]]
    expect("switch", found, 1)
    device = found[0]
    return [(device, position, TANKS[device.terminals[position]], "") for position in (0, 2)]


def pair_devices(devices):
    """The two cross-coupled devices, keyed by the tank net on their drain.

    Magic writes a symmetric device with either diffusion first, so the drain is
    taken as the diffusion on a tank net and the source as the one on TAIL.
    """
    found = {}
    for device in devices:
        drain, gate, source = device.terminals[:3] if nmos(device) else (None, None, None)
        if gate not in TANKS or sorted([drain, source]) != sorted([OTHER[gate], "TAIL"]):
            continue
        found.setdefault(OTHER[gate], []).append(device)
    for tank in TANKS:
        expect(f"pair on {tank}", found.get(tank, []), 1)
    return {tank: found[tank][0] for tank in TANKS}


def pair_taps(devices, role):
    taps = []
    for tank, device in pair_devices(devices).items():
        if role == "gate":
            position = 1
        else:
            wanted = tank if role == "drain" else "TAIL"
            position = 0 if device.terminals[0] == wanted else 2
        taps.append((device, position, TANKS[tank], ""))
    return taps


def varactor_taps(devices):
    taps = []
    for tank in TANKS:
        found = [d for d in devices if nmos(d) and d.terminals[1] == tank
                 and d.terminals[0] == d.terminals[2] == "VTUNE"]
        expect(f"varactor on {tank}", found, 1)
        taps.append((found[0], 1, TANKS[tank], ""))
    return taps


def bank_taps(devices):
    """Both diffusions of every bank switch, each found through its unit MIM to a tank net."""
    tank_of = {}
    for device in devices:
        if device.model != "cap_cmim" or len(device.terminals) != 2:
            continue
        top, bottom = device.terminals
        if top in TANKS and bottom not in TANKS:
            if bottom in tank_of:
                raise WiringError(f"bank: net {bottom} meets more than one unit MIM")
            tank_of[bottom] = top
    found = [d for d in devices if nmos(d)
             and sorted(tank_of.get(net, "") for net in d.terminals[0::2]) == ["TANKN", "TANKP"]]
    expect("bank", found, BANK_UNITS)
    found.sort(key=lambda d: min(d.terminals[0::2]))
    return [(device, position, TANKS[tank_of[device.terminals[position]]], str(unit))
            for unit, device in enumerate(found) for position in (0, 2)]


def taps(devices, path):
    if path == "switch":
        return switch_taps(devices)
    if path.startswith("pair_"):
        return pair_taps(devices, path.removeprefix("pair_"))
    if path == "varactor":
        return varactor_taps(devices)
    return bank_taps(devices)


def wire(text, ohms, source="the extraction"):
    """Return the netlist with each chosen path's series resistors, and the resistors put in."""
    lines = logical_lines(text)
    devices = parse(lines)
    nets = {word for line in lines if not line.startswith("*") for word in line.split()}
    for path, value in ohms.items():
        if value <= 0:
            raise WiringError(f"{path}: {value} ohm cannot be written as an R element")

    # find every tap before any terminal moves
    found = {path: taps(devices, path) for path in ohms}
    after, added = {}, []
    for path, value in ohms.items():
        for device, position, side, unit in found[path]:
            stem = f"{path.replace('_', '')}{unit}_{side}"
            node = f"wire_{stem}"
            if node in nets:
                raise WiringError(f"net {node} is already in {source}")
            outer = device.terminals[position]
            device.terminals[position] = node
            nets.add(node)
            resistor = f"R{stem} {outer} {node} {value:.6g}"
            after.setdefault(device.index, []).append(resistor)
            added.append((path, resistor))

    # rewrite touched devices and put their resistors below them
    touched = {device.index: device for device in devices if device.index in after}
    out = [f"* generated by sneld/wires.py from {source}; do not edit"]
    for index, line in enumerate(lines):
        out.append(touched[index].line() if index in touched else line)
        out.extend(after.get(index, []))
    return "\n".join(out) + "\n", added


def table_ohms(path, column):
    try:
        table = json.loads(pathlib.Path(path).read_text())["paths"]
    except FileNotFoundError:
        raise WiringError(f"{path} is missing; give --ohms until the layout writes it") from None
    except (json.JSONDecodeError, KeyError, TypeError) as problem:
        raise WiringError(f"cannot read {path}: {problem}") from None
    values = {}
    for name in PATHS:
        entry = table.get(name)
        if not isinstance(entry, dict) or not isinstance(entry.get(f"{column}_ohm"), (int, float)):
            raise WiringError(f"{path} has no {column}_ohm for {name}")
        values[name] = float(entry[f"{column}_ohm"])
    return values




def digest(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def stamp(table=TABLE, layout=LAYOUT):
    """Record in the path table which layout it was written for."""
    data = json.loads(pathlib.Path(table).read_text())
    data["layout_sha256"] = digest(layout)
    pathlib.Path(table).write_text(json.dumps(data, indent=1))


def layout_ohms(column, table=TABLE, layout=LAYOUT):
    """Path resistances of the current layout, refusing a table written for another one."""
    if column not in COLUMNS:
        raise WiringError(f"wiring column {column!r} is not one of {', '.join(COLUMNS)}")
    table, layout = pathlib.Path(table), pathlib.Path(layout)
    if not layout.is_file():
        raise WiringError(f"{layout} is missing; run make layout")
    if not table.is_file():
        raise WiringError(f"{table} is missing; run make layout")
    try:
        recorded = json.loads(table.read_text()).get("layout_sha256")
    except json.JSONDecodeError as problem:
        raise WiringError(f"cannot read {table}: {problem}") from None
    if recorded != digest(layout):
        raise WiringError(f"{table.name} is older than {layout.name} (written for another layout); run make layout")
    return table_ohms(table, column)


def wire_cell(text, ohms, source, cell=CELL):
    """Wire one subcircuit of a netlist and leave every other line as it is."""
    lines = logical_lines(text)
    opening = re.compile(rf"^\s*\.subckt\s+{cell}\s", re.IGNORECASE)
    starts = [i for i, line in enumerate(lines) if opening.match(line + " ")]
    if len(starts) != 1:
        raise WiringError(f"{source} defines {cell} {len(starts)} times, not once")
    start = starts[0]
    ends = [i for i in range(start, len(lines)) if lines[i].strip().lower().startswith(".ends")]
    if not ends:
        raise WiringError(f"{source} has no .ends after .subckt {cell}")
    block, added = wire("\n".join(lines[start:ends[0] + 1]), ohms, source)
    generated, body = block.split("\n", 1)
    out = [generated, *lines[:start], body.rstrip("\n"), *lines[ends[0] + 1:]]
    return "\n".join(out) + "\n", added


def wired_netlist(given, folder, column):
    """Copy a netlist into a run folder with the layout's path table on the core, and return the copy."""
    given = pathlib.Path(given)
    if not given.is_file():
        raise WiringError(f"{given} is missing")
    ohms = layout_ohms(column)
    text, added = wire_cell(given.read_text(), ohms, f"{given.name}, {column} column of {TABLE.name}")
    out = pathlib.Path(folder) / f"wired_{given.name}"
    out.write_text(text)
    for path in ohms:
        print(f"wiring: {path} {ohms[path]:.4g} ohm a side ({column})", flush=True)
    print(f"wiring: {len(added)} resistors in {out.name}", flush=True)
    return out
