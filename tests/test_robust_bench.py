import pytest

from prism_tap import robust_bench

STRAPS = """* strap b1: signal, TopMetal1 6 um wide, 20.0 um, core_b1 to l_in_s1
.param strap_b1=10.00p strap_b1_c=5.00f
* strap join: ground, TopMetal2 20 um wide, 200.0 um, gnd to gnd_o
.param strap_join=40.00p strap_join_c=20.00f
* strap gs1: ground, TopMetal2 10 um wide, 50.0 um, gnd_s1 to gnd
.param strap_gs1=25.00p strap_gs1_c=8.00f
"""
ROUTES = """* route inductance
.param route_b1=11.1p
.param route_c1=2.3p
"""


def test_reads_straps_and_routes():
    straps = robust_bench.read_straps(STRAPS, ROUTES)
    assert straps["strap_b1"] == (pytest.approx(10e-12), "signal")
    assert straps["strap_join"][1] == "ground"
    assert straps["route_c1"] == (pytest.approx(2.3e-12), "route")
    assert len(straps) == 5


def test_cases_cover_every_strap_both_ways():
    straps = robust_bench.read_straps(STRAPS, ROUTES)
    listed = dict(robust_bench.cases(straps))
    assert listed["nominal"] == {"feed_l": robust_bench.NOMINAL_FEED_H}
    low = listed["all_x0.5_feed_500p"]
    assert low["strap_b1"] == pytest.approx(5e-12) and low["route_c1"] == pytest.approx(1.15e-12)
    assert listed["all_x1.5_feed_1000p"]["strap_join"] == pytest.approx(60e-12)
    # every ground strap alone, both ways, and no signal strap alone
    assert listed["strap_gs1_x1.5"] == {"strap_gs1": pytest.approx(37.5e-12), "feed_l": robust_bench.NOMINAL_FEED_H}
    assert "strap_join_x0.5" in listed and "strap_b1_x0.5" not in listed
    assert "feed_0.001p" in listed and "feed_1000p" in listed


def test_missing_kind_or_garbled_line_fails():
    with pytest.raises(robust_bench.BenchError):
        robust_bench.read_straps(".param strap_x=1p strap_x_c=1f\n", ROUTES)
    with pytest.raises(robust_bench.BenchError):
        robust_bench.read_straps(STRAPS, ".param route_b1=abc\n")
    with pytest.raises(robust_bench.BenchError):
        robust_bench.read_straps(STRAPS, "* nothing\n")


LOG = """robust_case nominal k = 2.5 delta = 0.98
robust_case all_x0.5 k = 1.2 delta = 0.999
robust_case all_x1.5 k = 3.1 delta = 0.97
"""


def test_worst_picks_least_k_and_largest_delta_in_either_order():
    cases = ["nominal", "all_x0.5", "all_x1.5"]
    assert robust_bench.worst(LOG, cases) == (1.2, "all_x0.5", 0.999, "all_x0.5")
    swapped = LOG.replace("k = 1.2 delta = 0.999", "k = 3.4 delta = 0.90").replace("k = 3.1 delta = 0.97", "k = 0.8 delta = 1.02")
    assert robust_bench.worst(swapped, cases) == (0.8, "all_x1.5", 1.02, "all_x1.5")


def test_missing_or_garbled_case_fails():
    with pytest.raises(robust_bench.BenchError):
        robust_bench.worst(LOG, ["nominal", "all_x0.5", "all_x1.5", "feed_0p"])
    with pytest.raises(robust_bench.BenchError):
        robust_bench.worst("robust_case nominal k = nan? delta = 1\n", ["nominal"])
    with pytest.raises(robust_bench.BenchError):
        robust_bench.worst("robust_case nominal k = nan delta = 1\n", ["nominal"])


def test_control_sets_and_restores_each_value():
    straps = robust_bench.read_straps(STRAPS, ROUTES)
    listed = [("strap_gs1_x1.5", {"strap_gs1": 37.5e-12})]
    text = robust_bench.control(listed, {"strap_gs1": 25e-12})
    assert "alterparam strap_gs1=3.75e-11" in text and "alterparam strap_gs1=2.5e-11" in text
    assert text.index("3.75e-11") < text.index("echo robust_case") < text.index("2.5e-11")


def test_note_inside_a_case_line_is_taken_out():
    log = ("robust_case a k = 1.5 dNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "elta = 0.5\nrobust_case b k = 0.7 delta = 0.9\n")
    assert robust_bench.worst(log, ["a", "b"]) == (0.7, "b", 0.9, "b")
