import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402
from spice_run import SimulationError  # noqa: E402


class Clone:
    clone = ROOT
    corner = {"vdd": 1.35}
    header = ".lib /kit/cornerMOShv.lib mos_tt\n"
    bench_file = plots.Run.bench_file
    deck = plots.Run.deck


class TwoRuns(Clone):
    def bench_file(self, name):
        return super().bench_file(name).replace("  tran 100n", "  tran 50n $&t6\n  tran 100n")


def test_the_flag_deck_is_the_threshold_bench_at_one_vreg():
    deck = plots.flag_deck(Clone(), Path("/run/cells.spice"))
    assert '.include "/run/cells.spice"' in deck and "../cells" not in deck
    assert "foreach vr 0.9\n" in deck and "foreach vr 0.897" not in deck
    assert deck.count("\n  tran ") == 1 and "\n  wrdata flag.txt v(vdd) v(cellok)\n" in deck
    assert 'echo "fall_from = $&t2"' in deck and 'echo "rise_to = $&t5"' in deck
    assert deck.count(".control") == 1 and deck.endswith(".endc\n.end\n")


def test_a_bench_with_another_shape_fails():
    with pytest.raises(SimulationError, match="one transient"):
        plots.flag_deck(TwoRuns(), Path("/run/cells.spice"))


WAVES = ([0.0, 1.0, 2.0, 3.0, 4.0], [1.45, 1.24, 1.23, 1.22, 1.45], [0.9, 0.9, 0.9, 0.0, 0.0])


def test_a_ramp_is_the_span_between_its_times():
    assert plots.ramp(WAVES, 1.0, 3.0) == [[1.24, 1.23, 1.22], [0.9, 0.9, 0.0]]


def test_a_ramp_without_points_fails():
    with pytest.raises(SimulationError, match="points"):
        plots.ramp(WAVES, 1.5, 1.9)


def test_the_flag_netlist_is_the_nominal_tt_run_of_the_bench(tmp_path):
    class Run:
        folder = tmp_path
    bench = tmp_path / "spec" / "bod_threshold"
    with pytest.raises(SimulationError, match="no bod_threshold folder"):
        plots.flag_netlist(Run())
    for name in ("tt_temp_0_sample_1", "tt"):
        (bench / name).mkdir(parents=True)
    (bench / "tt_temp_0_sample_1" / "cells.spice").write_text(".subckt tokar_bod a\n.ends\n")
    with pytest.raises(SimulationError, match="no bod_threshold folder"):
        plots.flag_netlist(Run())
    (bench / "tt" / "cells.spice").write_text(".subckt tokar_ptat a\n.ends\n")
    with pytest.raises(SimulationError, match="no tokar_bod"):
        plots.flag_netlist(Run())
    (bench / "tt" / "cells.spice").write_text(".subckt tokar_bod a\n.ends\n")
    assert plots.flag_netlist(Run()) == bench / "tt" / "cells.spice"
