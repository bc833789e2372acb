import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("drift", ROOT / "scripts" / "drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)

HEADER = """.lib /kit/cornerMOSlv.lib mos_ss
.option seed=3
.temp 0
.param vdd=1.2
.param vdd = 1.2
"""


def test_header_takes_the_run_temperature_and_supply():
    text = drift.corner_header(HEADER, 70, 1.45)
    assert ".temp 0" not in text
    assert "vdd=1.2" not in text.replace(" ", "")
    assert text.rstrip().endswith(".temp 70\n.param vdd=1.45")
    assert ".option seed=3" in text


def test_header_without_models_fails():
    with pytest.raises(drift.SimulationError):
        drift.corner_header(".temp 27\n.param vdd=1.35\n", 27, 1.3)


def test_values_reads_every_print():
    log = "hold_vreg = 9.0120000e-01\nother = 3\nhold_vreg = 8.9900000e-01\n"
    assert drift.values(log, "hold_vreg") == [0.9012, 0.899]


def test_values_refuses_a_garbled_number():
    with pytest.raises(drift.SimulationError):
        drift.values("hold_vreg = 9.01e-01,0.0\n", "hold_vreg")


def test_worst_error_is_the_largest_deviation_in_either_order():
    assert drift.worst_error_mv([0.905, 0.890]) == pytest.approx(10.0)
    assert drift.worst_error_mv([0.890, 0.905]) == pytest.approx(10.0)
    assert drift.worst_error_mv([0.912, 0.899]) == pytest.approx(12.0)


def test_worst_error_needs_points():
    with pytest.raises(drift.SimulationError):
        drift.worst_error_mv([])


def test_code_from_pins_weights_bit_zero_first():
    assert drift.code_from_pins([0.9, 0.0, 0.0, 0.0, 0.0], 0.45) == 1
    assert drift.code_from_pins([0.0, 0.0, 0.0, 0.0, 0.9], 0.45) == 16
    assert drift.code_from_pins([0.9, 0.9, 0.0, 0.9, 0.0], 0.45) == 11


def test_code_from_pins_needs_five_pins():
    with pytest.raises(drift.SimulationError):
        drift.code_from_pins([0.9, 0.0, 0.0, 0.0], 0.45)

