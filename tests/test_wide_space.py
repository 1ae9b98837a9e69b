import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from wide_space import check, markers  # noqa: E402

# every drawn block as `make layout` writes it
BLOCKS = ["cdac", "comparator", "sampler"] + [f"driver_u{units}" for units in (1, 2, 4, 8, 16)]


def ties(gap, height=2.0, width=1.0):
    """Two wide bars of the given height on one rail, a notch of gap um between them (nm units)."""
    um = 1000
    region = db.Region()
    region.insert(db.Box(0, 0, int((2 * width + gap) * um), int(0.5 * um)))
    region.insert(db.Box(0, 0, int(width * um), int(height * um)))
    region.insert(db.Box(int((width + gap) * um), 0, int((2 * width + gap) * um), int(height * um)))
    return region


def test_notch_between_wide_bars_is_marked():
    assert len(markers(ties(0.2), 0.22, 0.3, 1.0, 0.001)) == 1


def test_notch_of_the_rule_space_is_clean():
    assert markers(ties(0.22), 0.22, 0.3, 1.0, 0.001) == []


def test_short_notch_is_clean():
    # 0.2 um gap over a run of 0.9 um, under the rule's 1.0 um
    assert markers(ties(0.2, height=1.4), 0.22, 0.3, 1.0, 0.001) == []


def test_notch_beside_narrow_lines_is_clean():
    # both bars 0.3 um wide: not wider than the rule's width
    assert markers(ties(0.2, width=0.3), 0.22, 0.3, 1.0, 0.001) == []


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_block_meets_wide_line_spacing(block):
    path = ROOT / "build/layout" / f"{block}.gds"
    assert path.is_file(), f"{path} is missing: run make layout"
    found = {rule: places for rule, places in check(str(path)).items() if places}
    assert found == {}
