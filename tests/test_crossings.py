import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

PRINTED = """vrm_loop fast_hot_low iload=0: fc_hz=1.6834e+05, pm_deg=72.41
vrm_loop fast_hot_low iload=100u: fc_hz=1.6833e+05, pm_deg=38.5
row vrm_phase_margin, missed on the schematic: 38.5 deg (at least 45) at fast_hot_low iload=100u; 2 values from 38.5 to 72.41
Not a sign-off. Schematic of tokar_ptat, tokar_vrm; runs in build/crossings/fast_hot_low/vrm_loop/spec
"""


def test_figures_and_verdicts_are_read_with_their_runs():
    run = crossings.parse_run(PRINTED, "vrm_loop", "fast_hot_low")
    assert run.figures == [("iload=0", "fc_hz", "1.6834e+05"), ("iload=0", "pm_deg", "72.41"),
                           ("iload=100u", "fc_hz", "1.6833e+05"), ("iload=100u", "pm_deg", "38.5")]
    assert run.rows["vrm_phase_margin"][0] == "missed on the schematic"
    assert run.netlist == "Schematic of tokar_ptat, tokar_vrm"
    assert not run.stopped


def test_a_run_without_figures_is_stopped():
    text = ("ptat slow_cold_high tramp=10u: the measure v_ip found nothing, and other figures rest on it\n"
            "row ptat_ip, not measured: 1 of 2 runs gave no value\n"
            "Not a sign-off. Schematic of tokar_ptat; runs in build/crossings/slow_cold_high/ptat/spec\n")
    run = crossings.parse_run(text, "ptat", "slow_cold_high")
    assert run.stopped == ["tramp=10u: the measure v_ip found nothing, and other figures rest on it"]
    assert run.rows["ptat_ip"][0] == "not measured"


def test_a_vector_reads_as_its_range():
    text = PRINTED.replace("pm_deg=72.41", "vcode_k=0.85394..0.96028")
    run = crossings.parse_run(text, "vrm_loop", "fast_hot_low")
    assert ("iload=0", "vcode_k", "0.85394..0.96028") in run.figures
    with pytest.raises(crossings.CrossingError):
        crossings.parse_run(PRINTED.replace("72.41", "0.8..x"), "vrm_loop", "fast_hot_low")


def test_garbled_and_missing_output_fail():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_run(PRINTED.replace("72.41", "7x2"), "vrm_loop", "fast_hot_low")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_run(PRINTED + "Traceback (most recent call last):\n", "vrm_loop", "fast_hot_low")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_run("", "vrm_loop", "fast_hot_low")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_run(PRINTED.splitlines()[0], "vrm_loop", "fast_hot_low")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_run(PRINTED, "vrm_loop", "slow_cold_high")


def test_limits_read_as_the_row_states_them():
    assert crossings.limit_text({"name": "a", "min": 4, "max": 9, "unit": "uA"}) == "4 to 9 uA"
    assert crossings.limit_text({"name": "a", "min": 45, "unit": "deg"}) == "at least 45 deg"
    assert crossings.limit_text({"name": "a", "max": 8, "unit": "uV", "stretch": True}) == "at most 8 uV (stretch)"
    with pytest.raises(crossings.CrossingError):
        crossings.limit_text({"name": "a", "unit": "uA"})


def test_page_marks_misses_and_stopped_benches():
    corner = {"name": "fast_hot_low", "process": "ff", "vdd": 1.2, "temp": 70, "res": "bcs", "cap": "bcs", "hbt": "bcs"}
    rows = [{"name": "vrm_phase_margin", "figure": "vrm_loop.pm_deg", "min": 45, "unit": "deg"}]
    looped = crossings.parse_run(PRINTED, "vrm_loop", "fast_hot_low")
    stopped = crossings.Run("ptat", "fast_hot_low", stopped=["signoff exit 2: no such bench"])
    text = crossings.page([corner], {"fast_hot_low": [looped, stopped]}, rows, "make crossings", "abc1234")
    assert "**missed on the schematic**" in text
    assert "- Row vrm_phase_margin missed on the schematic" in text
    assert "- Bench ptat stopped: signoff exit 2: no such bench" in text
    assert "``abc1234``" in text and "``make crossings``" in text
    assert "ff MOS with res bcs, cap bcs, hbt bcs, 70 C and 1.2 V." in text


def test_configuration_follows_its_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "base.toml").write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "a"\nfigure = "b.c"\nmax = 1\n')
    (tmp_path / "top.toml").write_text('include = ["base.toml"]\n[[corner]]\nname = "cross"\n')
    corners, rows = crossings.load_config("top.toml")
    assert [corner["name"] for corner in corners] == ["tt", "cross"]
    assert [row["name"] for row in rows] == ["a"]
    assert [corner["name"] for corner in crossings.crossings(Path("top.toml"))] == ["cross"]
    (tmp_path / "top.toml").write_text('include = "missing.toml"\n')
    with pytest.raises(crossings.CrossingError):
        crossings.load_config("top.toml")
    with pytest.raises(crossings.CrossingError):
        crossings.crossings(Path("base.toml").with_name("none.toml"))
