import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import footprint  # noqa: E402


def test_known_octagon():
    # 50 um inside, 5 um wide: d_avg 55 um, fill 10/110, so
    # L = mu0 * 55 um * 1.07 / 2 * (ln(2.29 / fill) + 0.19 fill^2) = 119.4 pH
    assert footprint.inductance(50.0, 5.0) == pytest.approx(119.37e-12, rel=2e-3)


def test_diameter_inverts_inductance():
    inner = footprint.inner_diameter(119.37e-12, 5.0)
    assert inner == pytest.approx(50.0, rel=2e-3)
    assert footprint.inner_diameter(240e-12, 5.0) > 1.7 * inner


def test_bad_sizes_fail():
    with pytest.raises(ValueError):
        footprint.inductance(0.0, 5.0)
    with pytest.raises(ValueError):
        footprint.inner_diameter(-1e-12, 5.0)


def test_winding_ports_and_path():
    winding = footprint.Winding(127e-12, 5.0, 14.0)
    ports = winding.ports()
    assert ports["s1"][0] < 0 < ports["s2"][0]
    assert ports["g1"][0] < ports["s1"][0] and ports["g2"][0] > ports["s2"][0]
    path = winding.centreline()
    assert path[0] == ports["s1"] and path[-1] == ports["s2"]
    # the octagon's flats sit a mean diameter apart
    ys = [y for _, y in path[1:-1]]
    assert max(ys) - min(ys) == pytest.approx(winding.mean)


def test_transformer_ports_in_a_row():
    transformer = footprint.Transformer(156e-12, 44e-12, 5.0, 14.0)
    ports = transformer.ports()
    xs = [ports[name][0] for name in ("g1", "p1", "p2", "s1", "s2", "g2")]
    assert xs == sorted(xs)
    primary, secondary = transformer.centrelines()
    assert secondary[0] == ports["s1"] and secondary[-1] == ports["s2"]


def test_secondary_too_large_fails():
    with pytest.raises(ValueError):
        footprint.Transformer(60e-12, 150e-12, 5.0, 14.0)


def test_opposed_transformer_leads_face_apart():
    transformer = footprint.OpposedTransformer(183e-12, 70e-12, 5.0, 14.0)
    ports = transformer.ports()
    assert ports["p1"][1] == ports["p2"][1] == 0.0
    # the secondary's leads end beyond the primary's top flat, a lead length out
    top = transformer.centre[1] + transformer.primary.outer / 2
    assert ports["s1"][1] == ports["s2"][1] == pytest.approx(top + 14.0)
    primary, secondary = transformer.centrelines()
    assert primary[0] == ports["p1"] and primary[-1] == ports["p2"]
    assert secondary[0] == ports["s1"] and secondary[-1] == ports["s2"]
    # p1 and s1 on opposite hands, so that both windings run clockwise from their first port
    assert ports["p1"][0] < 0 < ports["s1"][0]
    east, west = transformer.ring()
    assert east[0][0] > 0 > west[0][0]


def test_opposed_secondary_too_large_fails():
    with pytest.raises(ValueError):
        footprint.OpposedTransformer(150e-12, 80e-12, 5.0, 14.0)
