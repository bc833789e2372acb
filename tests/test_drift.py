import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("drift", ROOT / "benches" / "drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)

NETLIST = ROOT / "tests" / "cases" / "leaves.spice"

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



def test_hold_deck_runs_both_codes_through_the_four_conditions():
    deck = drift.hold_deck(".lib x y\n.temp 0\n.param vdd=1.3\n", NETLIST, [12, 16])
    assert deck.count(f"tran 500n {drift.HOLD_STOP}") == 2
    assert deck.index("alter vcode dc = 12") < deck.index("alter vcode dc = 16")
    assert deck.count("meas tran hold_vreg") == 2 * drift.POINTS
    assert drift.HOLD_SUPPLY in deck and drift.HOLD_LOAD in deck
    assert deck.index("XDUT ") < deck.index("XLOAD ")
    assert "check_vreg" not in deck


def test_hold_windows_lie_on_the_flat_parts_of_supply_and_load():
    corners = [float(x.rstrip("u")) * 1e-6 for x in re.findall(r"(\d+\.?\d*u) ", drift.HOLD_SUPPLY + " " + drift.HOLD_LOAD + " ")]
    for first, last in drift.HOLD_WINDOWS + (drift.CHECK_WINDOW,):
        assert last > first
        assert not any(first + 1e-12 < corner < last - 1e-12 for corner in corners)
    assert len(drift.HOLD_WINDOWS) == drift.POINTS


def test_same_state_accepts_a_small_difference_either_way():
    drift.same_state(0.9000, [0.9004])
    drift.same_state(0.9004, [0.9000])


def test_same_state_refuses_another_state_either_way():
    with pytest.raises(drift.SimulationError):
        drift.same_state(0.8999, [0.9142])
    with pytest.raises(drift.SimulationError):
        drift.same_state(0.9142, [0.8999])


def test_same_state_needs_one_output():
    with pytest.raises(drift.SimulationError):
        drift.same_state(0.9, [])
    with pytest.raises(drift.SimulationError):
        drift.same_state(0.9, [0.9, 0.9])


def test_hold_deck_checks_the_trim_conditions_only_when_asked():
    header = ".lib x y\n.temp 27\n.param vdd=1.3\n"
    assert "check_vreg" not in drift.hold_deck(header, NETLIST, [12, 16])
    deck = drift.hold_deck(header, NETLIST, [12, 16], check=True)
    assert deck.count("meas tran check_vreg") == 1
    assert deck.index("meas tran check_vreg") < deck.index("alter vcode dc = 16")


def test_includes_add_only_the_levels_that_the_netlist_lacks(tmp_path):
    leaves = tmp_path / "leaves.spice"
    leaves.write_text(".subckt tokar_vbe a b\n.ends\n")
    text = drift.includes(leaves)
    assert text.index(str(leaves)) < text.index("tokar_core.spice") < text.index("tokar.spice")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".SUBCKT tokar_core vdd vreg\n.ends\n")
    text = drift.includes(drawn)
    assert "tokar_core.spice" not in text and "cells/tokar.spice" in text


def test_includes_need_the_netlist(tmp_path):
    with pytest.raises(drift.SimulationError):
        drift.includes(tmp_path / "missing.spice")


def test_bench_files_come_with_their_own_includes_inlined():
    text = drift.bench_text("hookup.spice")
    assert ".include" not in text
    assert "XLOAD vload 0 ref cm preamp_load" in text and "bt4 t4s 0" in text
    assert text.index("XDUT") < text.index("XLOAD")


def test_bench_file_must_exist():
    with pytest.raises(drift.SimulationError):
        drift.bench_text("nothing.spice")


def test_a_stalled_hold_runs_again_at_the_second_step_then_fine(monkeypatch, tmp_path):
    runs = []

    def fake(deck, folder, stem):
        runs.append((stem, deck))
        if len(runs) < 3:
            raise drift.SimulationError(f"{stem}: doAnalyses: TRAN:  Timestep too small; time = 1.6e-05")
        return "hold_vreg = 0.9"

    monkeypatch.setattr(drift, "simulate", fake)
    deck = drift.hold_deck(HEADER, NETLIST, [12, 16])
    assert drift.hold_run(deck, tmp_path, "hold0") == "hold_vreg = 0.9"
    assert [stem for stem, _ in runs] == ["hold0", "hold0_second", "hold0_fine"]
    assert runs[1][1].count(f"tran {drift.SECOND_STEP} {drift.HOLD_STOP}") == 2
    assert runs[2][1].count(f"tran {drift.FINE_STEP} {drift.HOLD_STOP}") == 2


def test_a_hold_that_runs_at_the_second_step_stops_there(monkeypatch, tmp_path):
    runs = []

    def fake(deck, folder, stem):
        runs.append(stem)
        if len(runs) == 1:
            raise drift.SimulationError(f"{stem}: doAnalyses: TRAN:  Timestep too small")
        return "hold_vreg = 0.9"

    monkeypatch.setattr(drift, "simulate", fake)
    drift.hold_run(drift.hold_deck(HEADER, NETLIST, [12, 16]), tmp_path, "hold0")
    assert runs == ["hold0", "hold0_second"]


def test_a_hold_that_fails_otherwise_fails(monkeypatch, tmp_path):
    def fake(deck, folder, stem):
        raise drift.SimulationError("hold0: no such vector vreg")

    monkeypatch.setattr(drift, "simulate", fake)
    with pytest.raises(drift.SimulationError):
        drift.hold_run(drift.hold_deck(HEADER, NETLIST, [12, 16]), tmp_path, "hold0")


def test_a_stall_without_the_coarse_step_fails(monkeypatch, tmp_path):
    def fake(deck, folder, stem):
        raise drift.SimulationError("hold0: doAnalyses: TRAN:  Timestep too small")

    with pytest.raises(drift.SimulationError, match="no tran at 500n"):
        drift.simulate_finer("tran 100n 10u uic\n", tmp_path, "hold0", "500n", "50n", run=fake)
