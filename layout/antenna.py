#!/usr/bin/env python3
"""Antenna check of the drawn cells"""
import os
import pathlib
import re
import subprocess
import sys

CELLS = ["sneld_core", "sneld_bias", "sneld_input", "sneld_buffer", "sneld_decap", "sneld_drawn"]
LAYOUTS = pathlib.Path("build/layout")
RUNS = pathlib.Path("build/antenna")
ITEM = re.compile(r"<item>")


def deck():
    root = os.environ.get("PDK_ROOT")
    python = os.environ.get("PYTHON_EXE")
    if not root or not python:
        raise SystemExit("antenna: PDK_ROOT and PYTHON_EXE (a Python with the klayout module) must be set")
    script = pathlib.Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not script.is_file():
        raise SystemExit(f"antenna: {script} is missing")
    return [python, str(script)]


def check(command, cell):
    """Run the kit's antenna rules on one cell and return its violations, or fail on a broken run."""
    layout = LAYOUTS / f"{cell}.gds"
    if not layout.is_file():
        raise SystemExit(f"antenna: {layout} is missing; run make layout-sneld")
    folder = RUNS / cell
    if folder.exists():
        for old in folder.iterdir():
            old.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([*command, f"--path={layout}", f"--topcell={cell}", f"--run_dir={folder}",
                             "--antenna_only", "--mp=1"], capture_output=True, text=True)
    (folder / "antenna.log").write_text(result.stdout + result.stderr)
    reports = list(folder.glob("*.lyrdb"))
    if len(reports) != 1:
        raise SystemExit(f"antenna: {cell} left {len(reports)} reports, not one; see {folder}/antenna.log")
    count = len(ITEM.findall(reports[0].read_text()))
    rules = re.findall(r"Violated rules are : (.*)", result.stdout + result.stderr)
    if result.returncode not in (0, 1) or (result.returncode == 1) != (count > 0):
        raise SystemExit(f"antenna: {cell} run exited {result.returncode} with {count} violations; "
                         f"see {folder}/antenna.log")
    return count, rules[-1] if rules else ""


def main():
    command = deck()
    failed = []
    for cell in CELLS:
        count, rules = check(command, cell)
        print(f"antenna: {cell}: {count} violations {rules}".rstrip(), flush=True)
        if count:
            failed.append(cell)
    if failed:
        print(f"antenna: FAIL in {', '.join(failed)}; reports under {RUNS}")
        return 1
    print(f"antenna: every cell clean ({len(CELLS)} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
