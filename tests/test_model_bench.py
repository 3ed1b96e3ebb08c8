import re
from pathlib import Path

import numpy as np
import pytest

from prism_tap import ngspice
from prism_tap.model import bench, networks
from prism_tap.model.networks import ResultError

CASES = Path(__file__).parent / "cases"
DECKS = Path(__file__).parents[1] / "benches" / "model"


def test_log_errors():
    assert ngspice.log_errors((CASES / "model_good.log").read_text()) == []
    found = ngspice.log_errors((CASES / "model_failed.log").read_text())
    assert found == ["Error: no such vector xdut.xcore.x4_bdd"]
    assert ngspice.log_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n")
    assert ngspice.log_errors("tran simulation(s) aborted\n")


def test_check_nodes():
    netlist = (".subckt tap_core det_in vcc gnd_dc\nX4_XQd det x4_bd gnd_dc sub npn13g2 nx=2\n"
               "X4_XQdm dm x4_bdm gnd_dc sub npn13g2 nx=2\n.ends tap_core\n")
    bench.check_nodes(netlist, ("det", "dm", "x4_bd"))
    with pytest.raises(bench.RunError):
        bench.check_nodes(netlist.replace(" x4_bd ", " x4_base "), ("det", "dm", "x4_bd"))
    with pytest.raises(bench.RunError):
        bench.check_nodes(netlist.replace("tap_core", "tap_other"), ("det",))


def test_kit_osdi(tmp_path):
    (tmp_path / "osdi").mkdir()
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        (tmp_path / "osdi" / name).write_text("")
    header = f"* tt\n.lib {tmp_path}/models/cornerMOSlv.lib mos_tt\n.temp 27\n"
    assert [path.name for path in ngspice.kit_osdi(header)] == ["psp103.osdi", "r3_cmc.osdi"]
    with pytest.raises(bench.RunError):
        ngspice.kit_osdi("* tt\n.temp 27\n")


def test_deck_starts_with_its_title_then_the_includes(tmp_path):
    (tmp_path / "osdi").mkdir()
    (tmp_path / "osdi" / "psp103.osdi").write_text("")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path}/models/cornerHBT.lib hbt_typ\n")
    runner = ngspice.Runner(tmp_path / "run", header, tmp_path / "cells.spice", includes=bench.SHARED)
    text = runner.deck(DECKS / "stage2_tone.sp", [bench.SPLIT], {"drive_v": 0.25, "tone_hz": 60e9})
    lines = text.splitlines()
    assert lines[0] == (DECKS / "stage2_tone.sp").read_text().splitlines()[0]
    includes = [line.split('"')[1] for line in lines if line.startswith(".include")]
    assert includes[:2] == [str(header), str(tmp_path / "cells.spice")]
    assert all(Path(path).is_absolute() and Path(path).exists() for path in includes[2:])
    assert ".param drive_v = 0.25" in lines and ".param tone_hz = 6e+10" in lines
    spiceinit = (tmp_path / "run" / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit and "psp103.osdi" in spiceinit


def test_every_deck_has_a_title_and_takes_the_parameters_it_is_given():
    source = {"source_r", "source_l", "source_c"}
    load = {"load_r", "load_l", "load_c"}
    two = {"drive_v", "tone1_hz", "tone2_hz"}
    given = {"stage1_tone": {"drive_v", "tone_hz"} | load, "stage2_tone": {"drive_v", "tone_hz"},
             "stage1_two_tone": two | load, "stage2_two_tone": two, "noise": source, "sp": set()}
    for path in sorted(DECKS.glob("*.sp")):
        text = path.read_text()
        title = text.splitlines()[0]
        assert title.startswith("prism-tap model: "), path.name
        assert text.rstrip().endswith(".end"), path.name
        used = set(re.findall(r"\{(\w+)\}", text))
        assert used == given.get(path.stem, given.get(path.stem.split("_")[-1])), path.name


@pytest.mark.parametrize("reactance", [50.0, 0.0, -50.0])
def test_noise_source_reactance(reactance):
    values = bench.noise_source(50.0, reactance)
    ys = networks.source_admittance(bench.TONE_HZ, 50.0, values["source_l"], values["source_c"], bench.RETURN_H)
    assert 1 / ys == pytest.approx(50.0 + 1j * reactance, abs=0.05)


@pytest.mark.parametrize("impedance", [10.3 - 27.1j, 6.6 + 20.5j])
def test_neighbour_impedance_as_series_elements(impedance):
    values = bench.series_elements(impedance, "load")
    omega = 2 * np.pi * bench.TONE_HZ
    series = values["load_r"] + 1j * omega * values["load_l"] + 1 / (1j * omega * values["load_c"])
    assert series == pytest.approx(impedance, abs=0.01)


@pytest.mark.parametrize("impedance", [-2.0 + 20j, 0.0 - 5j, complex(np.nan, 1.0)])
def test_neighbour_impedance_without_a_resistance_fails(impedance):
    with pytest.raises(ResultError):
        bench.series_elements(impedance, "source")


def test_short_transient_fails(tmp_path):
    time = np.arange(0, 0.2e-9, 0.4e-12)
    path = tmp_path / "tone.txt"
    path.write_text(" time v(src)\n" + "".join(f" {t:.10e} {np.sin(2 * np.pi * 60e9 * t):.10e}\n" for t in time))
    with pytest.raises(ResultError):
        bench.read_tone(path, ("v(src)",))
