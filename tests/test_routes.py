import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import routes  # noqa: E402

HEADER = "# net terminal metal width_um nearest_um mean_um farthest_um\n"


def table(rows):
    return HEADER + "".join(f'{net} "a terminal" TopMetal2 {w} 1.0 {mean} 2.0\n' for net, w, mean in rows)


def test_known_inductance_per_um():
    # 3 um wide, 10 um above its return: 0.2 ln(80/3 + 3/40) pH/um
    assert routes.inductance_ph_per_um(3.0) == pytest.approx(0.2 * math.log(80 / 3 + 0.075))
    assert 0.6 < routes.inductance_ph_per_um(3.0) < 0.7
    assert routes.inductance_ph_per_um(0.3) > routes.inductance_ph_per_um(3.0)


def test_straps_from_the_mean_length(tmp_path):
    rows = [(net, 3.0, 10.0) for net in routes.ROUTES]
    rows[routes.ROUTES.index("c2")] = ("c2", 3.0, 20.0)
    (tmp_path / "routes.txt").write_text(table(rows))
    sys.argv = ["routes.py", str(tmp_path / "routes.txt"), str(tmp_path / "routes.inc")]
    routes.main()
    text = (tmp_path / "routes.inc").read_text()
    assert ".param route_b1=6.6p" in text and ".param route_c2=13.1p" in text


def test_missing_route_fails(tmp_path):
    rows = [(net, 3.0, 10.0) for net in routes.ROUTES if net != "b3"]
    (tmp_path / "routes.txt").write_text(table(rows))
    with pytest.raises(SystemExit):
        routes.read(tmp_path / "routes.txt")


def test_garbled_line_fails(tmp_path):
    (tmp_path / "routes.txt").write_text(HEADER + "b1 TopMetal2 3.0\n")
    with pytest.raises(SystemExit):
        routes.read(tmp_path / "routes.txt")
