"""Recorded band, tuning and source settings"""
import csv
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tune"
COLUMNS = ["kind", "band", "vtune_v", "fin_ghz", "emf_v", "free_ghz", "swing_v", "gate_mv", "offset_ghz"]
EARLIER = COLUMNS[:-1]


class SettingError(LookupError):
    pass


def path(corner, folder=FOLDER):
    return pathlib.Path(folder) / f"{corner}.csv"


def rows(corner, folder=FOLDER):
    """Read a corner's settings file, skipping its generated-by line."""
    name = path(corner, folder)
    if not name.exists():
        raise SettingError(f"no recorded settings for corner {corner}: {name.relative_to(ROOT) if name.is_relative_to(ROOT) else name} "
                           f"is missing, and no other corner's file is used")
    lines = [line for line in name.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames not in (COLUMNS, EARLIER):
        raise SettingError(f"{name}: columns {reader.fieldnames}, expected {COLUMNS}")
    return list(reader)


def lookup(corner, fin, folder=FOLDER):
    """Return the band, VTUNE and source EMF recorded for an input frequency."""
    for row in rows(corner, folder):
        if row["kind"] == "lock" and abs(float(row["fin_ghz"]) * 1e9 - fin) < 1e3:
            return {"band": int(row["band"]), "vtune": float(row["vtune_v"]), "emf": float(row["emf_v"])}
    raise SettingError(f"no recorded setting for {fin / 1e9:.3f} GHz at corner {corner}")


def free_running(corner, folder=FOLDER):
    """Return (band, vtune, free-running GHz) of the recorded sweep."""
    return [(int(row["band"]), float(row["vtune_v"]), float(row["free_ghz"]))
            for row in rows(corner, folder) if row["kind"] == "free"]


def nearest(corner, target_ghz, folder=FOLDER):
    """Free-running row nearest a target, with the EMF recorded for the lock row nearest twice its frequency."""
    sweep = free_running(corner, folder)
    locked = [row for row in rows(corner, folder) if row["kind"] == "lock"]
    if not sweep:
        raise SettingError(f"no free-running rows recorded for corner {corner}")
    if not locked:
        raise SettingError(f"no lock rows recorded for corner {corner}, so no source EMF is known there")
    band, vtune, free = min(sweep, key=lambda row: abs(row[2] - target_ghz))
    row = min(locked, key=lambda row: abs(float(row["fin_ghz"]) - 2 * free))
    return {"band": band, "vtune": vtune, "free_ghz": free, "emf": float(row["emf_v"]),
            "emf_fin_ghz": float(row["fin_ghz"])}


def offset(corner, fin, folder=FOLDER):
    """Output offset of the recorded setting from half the input frequency, zero where none was recorded."""
    for row in rows(corner, folder):
        if row["kind"] == "lock" and abs(float(row["fin_ghz"]) * 1e9 - fin) < 1e3:
            return float(row.get("offset_ghz") or 0.0)
    raise SettingError(f"no recorded setting for {fin / 1e9:.3f} GHz at corner {corner}")
