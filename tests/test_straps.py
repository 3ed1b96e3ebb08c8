import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import straps  # noqa: E402

TM2 = (134, 0)


def test_narrow_and_wide_strips():
    # narrow: 0.2 ln(8 h / w + w / 4 h); wide: mu0 / (w / h + 1.393 + 0.667 ln(w / h + 1.444))
    assert straps.inductance_ph_per_um(2.0, 10.0) == pytest.approx(0.2 * math.log(40 + 0.05), rel=1e-3)
    assert straps.inductance_ph_per_um(20.0, 10.0) == pytest.approx(0.2979, rel=1e-3)
    # the two forms meet at w = h
    assert straps.inductance_ph_per_um(9.999, 10.0) == pytest.approx(straps.inductance_ph_per_um(10.001, 10.0), rel=0.01)
    assert straps.inductance_ph_per_um(1.0, 10.0) > straps.inductance_ph_per_um(5.0, 10.0)


def test_known_strap():
    # 100 um of TopMetal2 10 um wide, 15.6 um up: 50.7 pH, and 3.233 aF/um2 with 31.175 aF/um
    length, henry, farad = straps.strap_values(TM2, 10.0, [(0, 0), (60, 0), (60, 40)])
    assert length == pytest.approx(100.0)
    assert henry == pytest.approx(50.7, rel=5e-3)
    assert farad == pytest.approx(3.233 + 31.175 * 0.22, rel=1e-3)


def test_bad_straps_fail():
    with pytest.raises(straps.StrapError):
        straps.strap_values((8, 0), 1.0, [(0, 0), (1, 0)])
    with pytest.raises(straps.StrapError):
        straps.strap_values(TM2, 1.0, [(0, 0)])
    with pytest.raises(straps.StrapError):
        straps.inductance_ph_per_um(0.0, 10.0)


def test_missing_floorplan_fails(tmp_path):
    with pytest.raises(straps.StrapError):
        straps.read_floorplan(tmp_path / "none.gds")
