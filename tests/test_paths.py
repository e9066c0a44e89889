"""Tank path resistance budgets"""
import json
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "layout" / "sneld_core_paths.json"
PENDING = ROOT / "signoff" / "pending"

# Cost of one ohm per side at ss_hot, from the runs in the wiring page of the documents.
# The switch's cost is on g2 (lock-range testbench with 2 ohm a side on the switch, -1.74 %/ohm).
# The others' cost is on the tank's conductance with the pair and buffer off (tank run at band 0,
# 3.2337 mS bare): a bank unit's path 1.02 %/ohm, the varactor group 0.16, the pair's gates 0.16,
# its drains 0.10 and its sources 0.015.
G2_PER_OHM = 1.74
G_PER_OHM = {"bank": 1.02, "varactor": 0.16, "pair_gate": 0.16, "pair_drain": 0.10, "pair_source": 0.015}

# Budgets in ohm a side at the high-resistance extraction values.
# The switch may cost 5% of g2: 5 / 1.74 = 2.87 ohm.
# The other paths together may cost 3% of the tank's conductance. The bank takes the most because
# its ohms cost the most: 1.02 x 1.6 + 0.16 x 3.0 + 0.16 x 3.0 + 0.10 x 3.0 + 0.015 x 5.0 = 2.97%.
SWITCH_BUDGET = 5.0 / G2_PER_OHM
BUDGETS = {"switch": SWITCH_BUDGET, "bank": 1.6, "varactor": 3.0, "pair_gate": 3.0, "pair_drain": 3.0,
           "pair_source": 5.0}
SHARE_BUDGET = 3.0


def table():
    if not TABLE.is_file():
        pytest.fail(f"{TABLE.relative_to(ROOT)} is missing; run make layout")
    paths = json.loads(TABLE.read_text())["paths"]
    missing = set(BUDGETS) - set(paths)
    if missing:
        pytest.fail(f"the layout's table has no {', '.join(sorted(missing))}")
    return paths


def listed_miss(key):
    """Best figure of a budget that signoff/pending lists as missed, or None when it is not listed."""
    for line in PENDING.read_text().splitlines():
        if line.split() and line.split()[0] == key:
            found = re.search(r"best ([0-9.]+) ", line)
            if not found:
                pytest.fail(f"the pending row {key} gives no best figure")
            return float(found.group(1))
    return None


def check(key, figure, budget):
    """Hold a figure to its budget; a listed miss may not get worse than its recorded best figure."""
    if figure <= budget:
        assert listed_miss(key) is None, f"{key} now meets its budget; remove its pending row"
        return
    best = listed_miss(key)
    assert best is not None, f"{key}: {figure:.3f} against a budget of {budget:.3f}"
    assert figure <= best * 1.001, f"{key}: {figure:.3f} is worse than the recorded best {best:.3f}"
    pytest.xfail(f"{key}: {figure:.3f} against {budget:.3f}, listed in signoff/pending")


@pytest.mark.parametrize("name", sorted(BUDGETS))
def test_path_within_budget(name):
    entry = table()[name]
    for side in ("TANKP", "TANKN"):
        assert entry["sides"][side]["high_ohm"] > 0, f"{name} {side} has no resistance booked"
    check(f"path_budget_{name}", entry["high_ohm"], BUDGETS[name])


def test_other_paths_share_of_tank_conductance():
    paths = table()
    share = sum(G_PER_OHM[name] * paths[name]["high_ohm"] for name in G_PER_OHM)
    check("path_budget_share", share, SHARE_BUDGET)


def test_budgets_add_up():
    assert sum(G_PER_OHM[name] * BUDGETS[name] for name in G_PER_OHM) <= SHARE_BUDGET
    assert abs(SWITCH_BUDGET * G2_PER_OHM - 5.0) < 1e-9


def test_every_side_books_contacts_and_cuts():
    for name, entry in table().items():
        for side in ("TANKP", "TANKN"):
            parts = " ".join(entry["sides"][side]["parts"])
            assert "cont" in parts, f"{name} {side} books no contacts"
            assert entry["sides"][side]["typ_ohm"] < entry["sides"][side]["high_ohm"]
