import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("drift", ROOT / "benches" / "drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)
import spice_run  # noqa: E402  (on the path that drift set)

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



def test_hold_segments_power_up_once_then_hold_both_codes():
    segments = drift.hold_segments(12)
    assert len(segments) == 2 + 2 * drift.POINTS
    assert segments[0] == (drift.POWER_UP, 1.3, drift.TRIM_LOAD, 12)
    assert [code for *_, code in segments] == [12] * drift.BRANCH + [16] * drift.BRANCH
    assert [(supply, load) for _, supply, load, _ in segments[1:drift.BRANCH]] == list(drift.CONDITIONS)
    assert [(supply, load) for _, supply, load, _ in segments[drift.BRANCH + 1:]] == list(drift.CONDITIONS)
    assert segments[drift.BRANCH] == (137e-6, 1.3, drift.TRIM_LOAD, 16)
    assert segments[drift.BRANCH - 1][0] == pytest.approx(173e-6) and segments[-1][0] == pytest.approx(185e-6)


def test_the_mid_code_branch_runs_as_if_powered_up_on_it():
    segments = drift.hold_segments(12)
    assert drift.branch(segments, 2) == segments[:drift.BRANCH]
    mid = drift.branch(segments, drift.BRANCH + 1)
    assert mid[0] == (drift.POWER_UP, 1.3, drift.TRIM_LOAD, 16) and mid[1:] == segments[drift.BRANCH:]


def test_hold_windows_lie_on_the_flat_parts_of_supply_and_load():
    segments = drift.hold_segments(12)
    trimmed, untrimmed = drift.hold_windows(segments)
    assert len(trimmed) == len(untrimmed) == drift.POINTS
    assert trimmed[0] == (133e-6, 137e-6) and untrimmed[0] == (145e-6, 149e-6)
    for index, windows in ((0, trimmed + [drift.SETTLED_WINDOW]), (drift.BRANCH, untrimmed)):
        corners = [time for points in drift.waveforms(drift.branch(segments, index)) for time, _ in points]
        for first, last in windows:
            assert last > first
            assert not any(first + 1e-12 < corner < last - 1e-12 for corner in corners)


def test_the_supply_and_load_follow_the_conditions():
    supply, load = drift.waveforms(drift.hold_segments(12)[:drift.BRANCH])
    assert supply == pytest.approx([(0.0, 0.05), (drift.SUPPLY_RAMP, 1.3), (125e-6, 1.3), (127e-6, 1.2),
                                    (149e-6, 1.2), (151e-6, 1.45)])
    assert (137e-6, 0.0) in load and (139e-6, 10.5e-6) in load


def test_shifted_corners_start_at_the_value_in_between():
    points = [(0.0, 0.0), (10e-6, 1.0), (20e-6, 1.0), (22e-6, 2.0)]
    corners = drift.shifted(points, 5e-6)
    assert [time for time, _ in corners] == pytest.approx([0.0, 5e-6, 15e-6, 17e-6])
    assert [value for _, value in corners] == pytest.approx([0.5, 1.0, 1.0, 2.0])
    assert drift.shifted(points, 30e-6) == [(0.0, 2.0)]


def test_the_first_piece_powers_up_from_zero_and_stops_at_each_segment():
    segments = drift.hold_segments(12)
    deck = drift.hold_piece("* circuit\n", segments, 0, drift.BRANCH - 1, None, None, "hold0")
    assert f"tran {drift.HOLD_STEP} 0.000173 uic" in deck
    assert "method=gear klu" in deck and ".ic " not in deck and "vcode codev 0 12\n" in deck
    assert deck.count("stop when time gt") == drift.BRANCH - 1
    assert deck.count("print segment_end") == deck.count("wrdata hold0.dat") == drift.BRANCH
    assert "wrnodev hold0_end4.ic" in deck


def test_the_mid_code_starts_from_the_power_up_with_its_own_pins(tmp_path):
    voltages = tmp_path / "hold0_end0.ic"
    voltages.write_text("* Intermediate Transient Solution\n.ic v(vreg) = 0.9\n.ic v(xdut.q1#base) = 0.7\n"
                        ".ic v(t3) = 0.9\n.ic v(t3s) = 0.9\n.ic v(codev) = 12\n.ic v(xdut.t3n) = 0.5\n")
    segments = drift.hold_segments(12)
    deck = drift.hold_piece("* circuit\n", segments, drift.BRANCH, len(segments) - 1, (124.991e-6, voltages), None, "hold0_from5")
    held = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert held == [".ic v(vreg)=0.9", ".ic v(xdut.t3n)=0.5"]
    assert " uic" not in deck and "method=gear sparse\n" in deck and "vcode codev 0 16\n" in deck
    assert "tran 500n 6.0009e-05\n" in deck
    assert "pwl(0 1.3 " in deck


def test_a_rerun_under_the_trapezoidal_rule_runs_its_segment_alone(tmp_path):
    voltages = tmp_path / "hold0_end1.ic"
    voltages.write_text(".ic v(vreg) = 0.9\n")
    deck = drift.hold_piece("* circuit\n", drift.hold_segments(12), 2, 2, (136.99e-6, voltages), "trap", "hold0_segment2_trap")
    assert "method=trap sparse\n" in deck and "stop when" not in deck and "tran 500n 1.201e-05\n" in deck


def test_waveform_takes_each_segment_from_the_piece_that_finished_it(tmp_path):
    (tmp_path / "a.dat").write_text(" 0 0\n 1e-6 0.5\n 2e-6 0.9\n 3e-6 0.1\n")
    (tmp_path / "b.dat").write_text(" 0 0.9\n 1e-6 0.8\n")
    pieces = [("a", 0.0, 0, [2e-6]), ("c", 2e-6, 1, []), ("b", 2e-6, 1, [3e-6])]
    times, volts = drift.waveform(pieces, tmp_path, [0, 1])
    assert times == pytest.approx([0, 1e-6, 2e-6, 3e-6])
    assert volts == [0, 0.5, 0.9, 0.8]
    assert drift.waveform(pieces, tmp_path, [1]) == (pytest.approx([2e-6, 3e-6]), [0.9, 0.8])


def test_waveform_refuses_a_garbled_missing_or_unfinished_segment(tmp_path):
    (tmp_path / "a.dat").write_text(" 0 0\n 1e-6 nan\n")
    with pytest.raises(drift.SimulationError):
        drift.waveform([("a", 0.0, 0, [1e-6])], tmp_path, [0])
    with pytest.raises(drift.SimulationError):
        drift.waveform([("b", 0.0, 0, [1e-6])], tmp_path, [0])
    with pytest.raises(drift.SimulationError, match="segment 1"):
        drift.waveform([("b", 0.0, 0, [])], tmp_path, [1])


def test_average_interpolates_inside_the_window():
    times, volts = [0.0, 1.0, 2.0], [0.0, 1.0, 1.0]
    assert drift.average(times, volts, 0.5, 1.5, tolerance=0) == pytest.approx((0.375 + 0.5) / 1.0)
    assert drift.average(times, volts, 1.0, 2.0, tolerance=0) == pytest.approx(1.0)


def test_average_needs_the_whole_window():
    with pytest.raises(drift.SimulationError):
        drift.average([0.0, 1.0], [0.9, 0.9], 0.5, 2.0, tolerance=0)


def power_up(settle):
    """vreg rising linearly from 0 at the start of the supply ramp to 0.9 V at settle."""
    times = [index * 0.5e-6 for index in range(251)]
    return times, [min(0.9, 0.9 * time / settle) for time in times]


def test_start_up_is_timed_from_the_end_of_the_supply_ramp():
    times, volts = power_up(50e-6)
    # 1 % below 0.9 V is reached at 49.5 us
    assert drift.start_up_us(times, volts) == pytest.approx(29.5, abs=1e-6)
    times, volts = power_up(10e-6)
    assert drift.start_up_us(times, volts) == 0.0


def test_a_dead_or_late_output_gives_no_start_up():
    times, volts = power_up(50e-6)
    with pytest.raises(drift.SimulationError, match="outside"):
        drift.start_up_us(times, [0.2 * volt for volt in volts])
    times, volts = power_up(124e-6)
    with pytest.raises(drift.SimulationError, match="not within 1 %"):
        drift.start_up_us(times, volts)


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


def piece_runs(stalls):
    """A stand-in for ngspice: each piece prints its segment ends (its own time) up to the
    segment given for it in stalls, where it stalls."""
    ends = [segment[0] for segment in drift.hold_segments(12)]
    runs = []

    def fake(deck, folder, stem):
        first, last, start, way = runs[-1][1:]
        offset = start[0] if start else 0.0
        stop = stalls.get(stem, last + 1)
        log = "".join(f"segment_end = {ends[index] - offset:.10e}\n" for index in range(first, min(stop, last + 1)))
        (folder / f"{stem}.log").write_text(log)
        if stop <= last:
            raise drift.SimulationError(f"{stem}: doAnalyses: TRAN:  Timestep too small; time = 1e-4")
        return log

    def make(first, last, start, way, piece):
        runs.append((piece, first, last, start, way))
        return ""

    return ends, runs, fake, make


def segments(make, ends, folder, fake):
    return drift.simulate_segments(make, ends, folder, "hold0", drift.RERUNS, drift.RERUN_LIMIT,
                                   origins={drift.BRANCH: 0}, run=fake)


def test_the_mid_code_branches_from_the_end_of_the_power_up(tmp_path):
    ends, runs, fake, make = piece_runs({})
    pieces = segments(make, ends, tmp_path, fake)
    assert [(piece, first, last) for piece, first, last, *_ in runs] == [("hold0", 0, 4), ("hold0_from5", 5, 9)]
    assert runs[1][3] == (pytest.approx(ends[0]), tmp_path / "hold0_end0.ic")
    assert pieces[1][3] == pytest.approx(ends[5:])


def test_a_stalled_segment_runs_again_alone_and_the_run_goes_on(tmp_path, capsys):
    ends, runs, fake, make = piece_runs({"hold0": 2, "hold0_segment2_second": 2})
    pieces = segments(make, ends, tmp_path, fake)
    assert [(piece, first, last, way) for piece, first, last, _, way in runs] == [
        ("hold0", 0, 4, None), ("hold0_segment2_second", 2, 2, "second"), ("hold0_segment2_trap", 2, 2, "trap"),
        ("hold0_from3", 3, 4, None), ("hold0_from5", 5, 9, None)]
    assert runs[1][3] == (pytest.approx(ends[1]), tmp_path / "hold0_end1.ic")
    assert runs[3][3][1] == tmp_path / "hold0_segment2_trap_end2.ic"
    assert runs[4][3][1] == tmp_path / "hold0_end0.ic"
    assert [done for *_, done in pieces][-1] == pytest.approx(ends[5:])
    err = capsys.readouterr().err
    assert "hold0 stalled in segment 2 (hold0.log)" in err
    # the simulator's words would void the run in signoff
    assert "too small" not in err.lower()


def test_reruns_are_bounded(tmp_path):
    stalls = {"hold0": 1, "hold0_segment1_second": 1, "hold0_segment1_trap": 1, "hold0_segment1_fine": 1}
    ends, runs, fake, make = piece_runs(stalls)
    with pytest.raises(drift.SimulationError, match="segment 1 stalled after 3 reruns"):
        segments(make, ends, tmp_path, fake)


def test_a_piece_that_fails_otherwise_fails(tmp_path):
    def fake(deck, folder, stem):
        raise drift.SimulationError(f"{stem}: no such vector vreg")

    with pytest.raises(drift.SimulationError, match="no such vector"):
        drift.simulate_segments(lambda *args: "", [1e-6, 2e-6], tmp_path, "hold0", drift.RERUNS, 4, run=fake)


def test_a_segment_end_off_its_time_fails(tmp_path):
    def fake(deck, folder, stem):
        return "segment_end = 1.0e-06\nsegment_end = 1.5e-06\n"

    with pytest.raises(drift.SimulationError, match="segment 1 ended"):
        drift.simulate_segments(lambda *args: "", [1e-6, 2e-6], tmp_path, "hold0", drift.RERUNS, 4, run=fake)


def test_segment_ends_refuse_a_garbled_number():
    with pytest.raises(drift.SimulationError):
        spice_run.segment_ends("segment_end = 1.2e-4x\n")


def test_hold_deck_runs_both_codes_through_the_four_conditions():
    deck = drift.hold_deck(".lib x y\n.temp 0\n.param vdd=1.3\n", NETLIST, [12, 16])
    assert deck.count(f"tran 500n {drift.HOLD_STOP}") == 2
    assert deck.index("alter vcode dc = 12") < deck.index("alter vcode dc = 16")
    assert deck.count("meas tran hold_vreg") == 2 * drift.POINTS
    assert drift.HOLD_SUPPLY in deck and drift.HOLD_LOAD in deck
    assert deck.index("XDUT ") < deck.index("XLOAD ")
    assert "check_vreg" not in deck


def test_hold_deck_checks_the_trim_conditions_only_when_asked():
    header = ".lib x y\n.temp 27\n.param vdd=1.3\n"
    assert "check_vreg" not in drift.hold_deck(header, NETLIST, [12, 16])
    deck = drift.hold_deck(header, NETLIST, [12, 16], check=True)
    assert deck.count("meas tran check_vreg") == 1
    assert deck.index("meas tran check_vreg") < deck.index("alter vcode dc = 16")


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


def flat_runs(runs, code):
    """A stand-in for ngspice whose pieces finish every segment with vreg at 0.9 V after 30 us."""
    def fake(deck, folder, stem):
        first, last = [int(word) for word in re.findall(r"^\* segments (\d+) to (\d+)$", deck, re.M)[0]]
        runs.append((stem, first, last))
        offset = float(re.search(r"^\* from (\S+)$", deck, re.M)[1])
        ends = [segment[0] - offset for segment in drift.hold_segments(code)][first:last + 1]
        points = [index * 0.5e-6 for index in range(int(ends[-1] / 0.5e-6) + 1)]
        (folder / f"{stem}.dat").write_text("".join(f" {t:.9e} {0.9 * min(1.0, (t + offset) / 30e-6):.9e}\n" for t in points))
        return "".join(f"segment_end = {end:.10e}\n" for end in ends)
    return fake


def test_a_part_trimmed_to_the_mid_code_runs_no_branch(monkeypatch, tmp_path):
    runs = []

    def piece(circuit_text, segments, first, last, start, way, name):
        return f"* segments {first} to {last}\n* from {start[0] if start else 0.0}\n"

    monkeypatch.setattr(drift, "hold_piece", piece)
    (times, volts), trimmed, untrimmed = drift.hold_codes("", 16, tmp_path, "hold0", run=flat_runs(runs, 16))
    assert runs == [("hold0", 0, drift.BRANCH - 1)]
    assert trimmed == untrimmed == pytest.approx([0.9] * drift.POINTS)
    assert drift.start_up_us(times, volts) == pytest.approx(9.7, abs=1e-6)
