"""Wide-line spacing check"""
import klayout.db as db
import pytest

from layout.spacing import violations

DBU = 0.001


def region(*boxes):
    """A Metal1 region from boxes given in um."""
    shapes = db.Region()
    for box in boxes:
        shapes.insert(db.DBox(*box).to_itype(DBU))
    return shapes


# Draw a 2.4 um strap and a 0.16 um strip 2.4 um long beside it, apart or joined at the foot as a notch
@pytest.mark.parametrize("gap, count", [(0.20, 1), (0.22, 0), (0.25, 0)])
@pytest.mark.parametrize("joined", [False, True])
def test_space_beside_wide_line(gap, count, joined):
    strap = (0.0, 0.0, 2.4, 4.0)
    strip = (2.4 + gap, 0.8, 2.56 + gap, 3.2)
    boxes = [strap, strip] + ([(2.4, 0.0, 2.56 + gap, 0.8)] if joined else [])
    assert len(violations(region(*boxes), 0.22, 0.3, 1.0, DBU)) == count


# Keep narrow lines and short runs out of the rule
@pytest.mark.parametrize("boxes", [
    [(0.0, 0.0, 0.3, 4.0), (0.5, 0.0, 0.66, 4.0)],
    [(0.0, 0.0, 2.4, 4.0), (2.6, 0.0, 2.76, 1.0)],
])
def test_narrow_or_short(boxes):
    assert violations(region(*boxes), 0.22, 0.3, 1.0, DBU) == []
