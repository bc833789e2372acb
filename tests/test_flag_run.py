import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flag_run  # noqa: E402

LOG = """fall_v              =  1.223984e+00
rise_v              =  1.257915e+00
fall_v = 1.2239840000e+00
toggles = 2.0000000000e+00
failsafe_v = 1.6e-02
failsafe_v = 3.0e-02
cvlow_v             =  1.638868e-02 at=  2.530264e-04
"""


def test_figures_keep_every_printed_value_in_order():
    found = flag_run.figures(LOG, ["failsafe_v", "toggles"])
    assert found == {"failsafe_v": [0.016, 0.03], "toggles": [2.0]}


def test_figures_read_measure_lines_and_skip_those_with_more_fields():
    found = flag_run.figures(LOG, ["fall_v", "rise_v"])
    assert found["fall_v"] == [1.223984, 1.223984] and found["rise_v"] == [1.257915]
    with pytest.raises(flag_run.SimulationError):
        flag_run.figures(LOG, ["cvlow_v"])


def test_a_missing_figure_fails_with_the_flag_message():
    log = "fall_v = 1.22\nthe flag is not set 5 mV above its falling threshold\n"
    with pytest.raises(flag_run.SimulationError, match="not set 5 mV above"):
        flag_run.figures(log, ["fall_v", "toggles"])


def test_a_garbled_or_nan_figure_fails():
    with pytest.raises(flag_run.SimulationError):
        flag_run.figures(LOG + "toggles = 2?\n", ["toggles"])
    with pytest.raises(flag_run.SimulationError):
        flag_run.figures(LOG + "toggles = nan\n", ["toggles"])


def test_the_deck_takes_the_run_parameters_and_inlines_the_bench_files(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt tokar_core a b\n.ends\n")
    text = flag_run.deck("bod_failsafe.spice", "* header\n", netlist, {"SIGNOFF_TRAMP": "1m"})
    assert "tramp=1m" in text and "tramp=10u" not in text
    assert ".include load_stage.spice" not in text and text.rstrip().endswith(".end")
    steady = flag_run.deck("bod_steady.spice", "* header\n", netlist, {})
    assert "XDUT vdd 0 vreg" in steady


def test_a_short_command_line_fails():
    with pytest.raises(flag_run.SimulationError):
        flag_run.main(["bod_steady.spice", "200n"])


def test_finer_drops_the_largest_step_and_keeps_other_transients():
    text = "tran 100n $&stop 0 200n uic\n  tran 100n $&f3 uic\ntran 1u 5u\n"
    out = flag_run.finer(text, "100n", "50n")
    assert "tran 50n $&stop uic" in out and "tran 50n $&f3 uic" in out and "tran 1u 5u" in out


def test_finer_needs_a_coarse_transient():
    with pytest.raises(flag_run.SimulationError):
        flag_run.finer("tran 200n 5u uic\n", "100n", "50n")


def test_other_method_swaps_gear_and_the_trapezoidal_rule():
    assert "method=trap" in flag_run.other_method(".option reltol=1e-4 method=gear\n")
    assert "method=gear" in flag_run.other_method(".option method=TRAP reltol=1e-4\n")
    with pytest.raises(flag_run.SimulationError):
        flag_run.other_method(".option reltol=1e-4\n")


def test_a_stalled_run_goes_again_under_the_other_method_then_smaller_then_finer(tmp_path, monkeypatch):
    decks = []

    def stalls_thrice(text, folder, stem):
        decks.append((stem, text))
        if len(decks) < 4:
            raise flag_run.SimulationError(f"{stem}: doAnalyses: TRAN:  Timestep too small")
        return "toggles = 0\n"

    monkeypatch.setattr(flag_run, "simulate", stalls_thrice)
    text = ".option method=gear\ntran 200n 5u uic\n"
    assert flag_run.run(text, tmp_path, "bod_steady", "200n", "100n") == "toggles = 0\n"
    assert [stem for stem, _ in decks] == ["bod_steady", "bod_steady_method", "bod_steady_second", "bod_steady_fine"]
    assert "method=trap" in decks[1][1]
    assert "method=gear" in decks[2][1] and "tran 200n 5u 0 150n uic" in decks[2][1]
    assert "tran 100n 5u uic" in decks[3][1]


def test_smaller_step_cuts_the_given_or_implied_largest_step():
    text = "tran 100n $&stop 0 200n uic\n  tran 200n $&h6 uic\n  tran 100n $&t6 0 1u uic\ntran 1u 5u\n"
    out = flag_run.smaller_step(text)
    assert "tran 100n $&stop 0 150n uic" in out and "tran 200n $&h6 0 150n uic" in out
    assert "tran 100n $&t6 0 750n uic" in out and "tran 1u 5u 0 750n\n" in out


def test_smaller_step_needs_a_transient_and_a_readable_time():
    with pytest.raises(flag_run.SimulationError):
        flag_run.smaller_step(".option method=gear\n")
    with pytest.raises(flag_run.SimulationError):
        flag_run.smaller_step("tran 100n 5u 0 2x uic\n")


def test_a_run_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    def breaks(text, folder, stem):
        raise flag_run.SimulationError(f"{stem}: ngspice exit 1")

    monkeypatch.setattr(flag_run, "simulate", breaks)
    with pytest.raises(flag_run.SimulationError, match="exit 1"):
        flag_run.run(".option method=gear\ntran 200n 5u uic\n", tmp_path, "bod_steady", "200n", "100n")


SETTLING = """* bench
vsup vdd0 0 1.3
q1 c b e vss npn13G2
.control
tran 200n 60u uic
wrnodev settled.ic
.endc
.control
tran 200n 100u
print toggles
.endc
.end
"""


def test_a_deck_with_two_control_blocks_settles_first():
    settle, figure = flag_run.stages(SETTLING)
    assert "wrnodev settled.ic" in settle and "print toggles" not in settle
    assert "print toggles" in figure and "wrnodev" not in figure
    assert flag_run.stages(".control\ntran 1u 5u uic\n.endc\n") == [".control\ntran 1u 5u uic\n.endc\n"]


def test_the_settling_block_must_write_the_node_voltages():
    with pytest.raises(flag_run.SimulationError, match="wrnodev"):
        flag_run.stages(SETTLING.replace("wrnodev settled.ic", "print x"))


def test_the_figure_deck_holds_the_settled_nodes_but_not_the_inner_ones():
    _, figure = flag_run.stages(SETTLING)
    text = flag_run.from_settled(figure, [("vdd", 1.3), ("xdut.x", 0.25), ("q.x1#dt", 0.0)])
    assert ".ic v(vdd)=1.3\n" in text and ".ic v(xdut.x)=0.25\n" in text and "#dt" not in text
    assert "rshunt" in text and text.index(".ic v(vdd)") < text.index(".control")


def test_finer_and_smaller_step_take_transients_from_a_settled_state():
    assert "tran 100n 100u\n" in flag_run.finer("tran 200n 100u\n", "200n", "100n")
    assert "tran 200n 100u 0 150n\n" in flag_run.smaller_step("tran 200n 100u\n")
