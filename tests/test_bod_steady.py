import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bod_steady  # noqa: E402

LOG = """fall_v              =  1.223984e+00
rise_v              =  1.257915e+00
fall_v = 1.2239840000e+00
rise_v = 1.2579150000e+00
toggles = 2.0000000000e+00
"""


def test_figures_take_the_printed_values():
    assert bod_steady.figures(LOG) == {"fall_v": 1.223984, "rise_v": 1.257915, "toggles": 2.0}


def test_figures_take_the_last_value_of_a_name():
    found = bod_steady.figures(LOG + "toggles = 0\n")
    assert found["toggles"] == 0.0


def test_a_missing_figure_fails_with_the_flag_message():
    log = "fall_v = 1.22\nrise_v = 1.26\nthe flag is not set 5 mV above its falling threshold\n"
    with pytest.raises(bod_steady.SimulationError, match="not set 5 mV above"):
        bod_steady.figures(log)


def test_a_garbled_figure_fails():
    with pytest.raises(bod_steady.SimulationError):
        bod_steady.figures(LOG.replace("toggles = 2.0000000000e+00", "toggles = nan?"))


def test_the_deck_inlines_the_hookup_and_ends(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt tokar_core a b\n.ends\n")
    text = bod_steady.deck("* header\n", netlist)
    assert "XDUT vdd 0 vreg" in text and ".include hookup.spice" not in text
    assert text.rstrip().endswith(".end")


def test_a_nan_figure_fails():
    with pytest.raises(bod_steady.SimulationError):
        bod_steady.figures(LOG + "toggles = nan\n")
