import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_fingers  # noqa: E402

FINGERS = [
    ".subckt tap_core a b",
    "X0 n1 g vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0",
    "X1 vcc g n1 vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0",
    "X2 n1 h vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=4u l=0.5u pre_layout=0",
    "C0 n1 0 2f",
    ".ends",
]


def test_fingers_between_the_same_nets_merge():
    text, fingers, devices = merge_fingers.merge(FINGERS)
    assert (fingers, devices) == (3, 2)
    merged = [line for line in text if line.startswith("X0 ")][0]
    assert "w=2e-05" in merged and "ng=2" in merged and "ad=3.8e-12" in merged


def test_other_gate_and_every_other_line_stay():
    text, _, _ = merge_fingers.merge(FINGERS)
    assert any(line.startswith("X2 ") and "w=4e-06" in line and "ng=1" in line for line in text)
    assert "C0 n1 0 2f" in text and text[0] == ".subckt tap_core a b"


def test_garbled_value_fails():
    with pytest.raises(SystemExit):
        merge_fingers.merge([FINGERS[0], FINGERS[1].replace("w=10u", "w=ten")])


def test_netlist_without_tap_core_fails(tmp_path):
    source = tmp_path / "x.spice"
    source.write_text("* empty\n")
    run = subprocess.run([sys.executable, merge_fingers.__file__, str(source), str(tmp_path / "y")])
    assert run.returncode != 0
