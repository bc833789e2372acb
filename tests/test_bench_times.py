import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bench_times", ROOT / "scripts" / "bench_times.py")
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def written(path, when):
    path.write_text("x")
    os.utime(path, (when, when))


def run_folder(root, bench, run, files):
    folder = root / bench / run
    folder.mkdir(parents=True)
    for name, when in files.items():
        written(folder / name, when)
    return folder


def test_rerun_time_is_deck_to_log_of_rerun_stems_only(tmp_path):
    folder = run_folder(tmp_path, "bod_steady", "tt", {
        "bod_steady.sp": 1000, "bod_steady.log": 1300,
        "bod_steady_method.sp": 1300, "bod_steady_method.log": 1420,
        "bod_steady_fine.sp": 1420, "bod_steady_fine.log": 1900})
    assert bench_times.run_seconds(folder) == 900
    assert bench_times.rerun_seconds(folder) == 120 + 480


def test_segment_and_hold_reruns_count(tmp_path):
    folder = run_folder(tmp_path, "drift", "tt_1", {
        "hold0.sp": 0, "hold0.log": 50, "hold0_second.sp": 50, "hold0_second.log": 80,
        "segment3_rerun1.sp": 80, "segment3_rerun1.log": 90, "trim.sp": 90, "trim.log": 300})
    assert bench_times.rerun_seconds(folder) == 30 + 10


def test_drift_segment_reruns_count_and_continuations_do_not(tmp_path):
    folder = run_folder(tmp_path, "drift", "slow_1", {
        "hold0.sp": 0, "hold0.log": 40, "hold0_segment2_second.sp": 40, "hold0_segment2_second.log": 55,
        "hold0_segment2_trap.sp": 55, "hold0_segment2_trap.log": 75, "hold0_from3.sp": 75, "hold0_from3.log": 120})
    assert bench_times.rerun_seconds(folder) == 15 + 20


def test_rerun_log_without_deck_fails(tmp_path):
    folder = run_folder(tmp_path, "bod", "tt", {"bod_fine.log": 10, "bod.sp": 0, "bod.log": 5})
    with pytest.raises(SystemExit):
        bench_times.rerun_seconds(folder)


def test_table_gives_share_per_bench_and_all(tmp_path):
    run_folder(tmp_path, "slow_one", "tt", {"a.sp": 0, "a.log": 300, "a_fine.sp": 300, "a_fine.log": 600})
    run_folder(tmp_path, "quick", "tt", {"b.sp": 0, "b.log": 60})
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "bench_times.py"), str(tmp_path)],
                          capture_output=True, text=True, check=True)
    lines = done.stdout.splitlines()
    assert lines[2] == "| slow_one | 1 | 10.0 min | 10.0 min | 50 % |"
    assert lines[3] == "| quick | 1 | 1.0 min | 1.0 min | 0 % |"
    assert lines[4] == "| all | 2 | 11.0 min | | 45 % |"


def test_missing_or_empty_folder_fails(tmp_path):
    for argument in (tmp_path / "none", tmp_path):
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "bench_times.py"), str(argument)],
                              capture_output=True, text=True)
        assert done.returncode != 0
