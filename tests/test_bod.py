import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

from model import blocks, bod, tokar  # noqa: E402
from spice_run import SimulationError  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

NETLIST = ROOT / "tests" / "cases" / "leaves.spice"
HEADER = ".lib /kit/cornerMOShv.lib mos_tt\n.temp 27\n"


def flag(k_fall=30 / 41, k_rise=27.5 / 38.5, offset=0.0, tc=0.0):
    return bod.Parameters(tokar.Linear(k_fall, tc), tokar.Linear(k_rise, tc), offset)


def test_thresholds_by_hand():
    p = flag()
    assert bod.fall_threshold(p, 27, 0.9) == pytest.approx(1.2300, abs=1e-9)
    assert bod.rise_threshold(p, 27, 0.9) == pytest.approx(1.2600, abs=1e-9)


def test_drawn_divider_gives_the_design_ratios():
    assert bod.K_FALL == pytest.approx(30 / 41)
    assert bod.K_RISE == pytest.approx(27.5 / 38.5)


def test_offset_adds_to_vreg():
    raised = flag(offset=1e-3)
    assert bod.fall_threshold(raised, 27, 0.9) == pytest.approx(0.901 * 41 / 30, abs=1e-9)
    assert bod.rise_threshold(raised, 27, 0.9) == pytest.approx(0.901 * 38.5 / 27.5, abs=1e-9)
    lowered = flag(offset=-1e-3)
    assert bod.fall_threshold(lowered, 27, 0.9) < 1.2300 < bod.fall_threshold(raised, 27, 0.9)


def test_a_rising_ratio_lowers_the_thresholds_when_warm():
    p = flag(tc=1e-4)
    assert bod.fall_threshold(p, 70, 0.9) < bod.fall_threshold(p, 27, 0.9) < bod.fall_threshold(p, 0, 0.9)
    assert bod.rise_threshold(p, 70, 0.9) == pytest.approx(1.26 / (1 + 43e-4), rel=1e-9)


def test_parameters_round_trip():
    p = flag(offset=-2.5e-4, tc=3e-6)
    assert bod.from_json(bod.to_json(p)) == p


def test_parameters_missing_or_garbled_fail():
    text = bod.to_json(flag())
    with pytest.raises(tokar.ModelError, match="offset"):
        bod.from_json(text.replace('"offset"', '"vos"'))
    with pytest.raises(tokar.ModelError):
        bod.from_json(text.replace('"tc"', '"slope"'))
    with pytest.raises(tokar.ModelError):
        bod.from_json(text[:-5])


def test_worst_difference_in_both_orders():
    p = flag()
    ahead = {27.0: {0.9: (1.2300 + 3e-3, 1.2600)}, 70.0: {0.9: (1.2300, 1.2600 - 1e-3)}}
    behind = {27.0: {0.9: (1.2300 + 1e-3, 1.2600)}, 70.0: {0.9: (1.2300, 1.2600 - 3e-3)}}
    assert model_bench.bod_model_mv(p, ahead) == pytest.approx(3.0, abs=1e-6)
    assert model_bench.bod_model_mv(p, behind) == pytest.approx(3.0, abs=1e-6)


def test_worst_difference_sees_either_sign_and_each_vreg():
    p = flag()
    below = {27.0: {0.897: (0.897 * 41 / 30, 0.897 * 38.5 / 27.5), 0.903: (0.903 * 41 / 30 - 2e-3, 0.903 * 38.5 / 27.5)}}
    assert model_bench.bod_model_mv(p, below) == pytest.approx(2.0, abs=1e-6)
    above = {27.0: {0.897: (0.897 * 41 / 30, 0.897 * 38.5 / 27.5 + 4e-3), 0.903: (0.903 * 41 / 30, 0.903 * 38.5 / 27.5)}}
    assert model_bench.bod_model_mv(p, above) == pytest.approx(4.0, abs=1e-6)


def test_worst_difference_needs_thresholds():
    with pytest.raises(SimulationError):
        model_bench.bod_model_mv(flag(), {})


THRESHOLD_LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ok_before           =  8.969680e-01
flag_current        =  1.632109e-06 from=  8.000000e-05 to=  1.000312e-04
fall_v              =  1.224667e+00
rise_v              =  1.256750e+00
fall_v = 1.224667e+00
rise_v = 1.256750e+00
hysteresis_mv = 3.208300e+01
current_ua = 1.632109e+00
ok_before           =  9.029679e-01
flag_current        =  1.632197e-06 from=  8.000000e-05 to=  1.000021e-04
fall_v              =  1.232860e+00
rise_v              =  1.265149e+00
fall_v = 1.232860e+00
rise_v = 1.265149e+00
hysteresis_mv = 3.228900e+01
current_ua = 1.632197e+00
"""


def test_thresholds_read_from_the_prints():
    found = blocks.read_thresholds(THRESHOLD_LOG, [0.897, 0.903])
    assert found == {0.897: (1.224667, 1.25675), 0.903: (1.23286, 1.265149)}


def test_a_missing_threshold_fails():
    unset = THRESHOLD_LOG.split("ok_before           =  9.029679e-01")[0]
    unset += "the flag is not set at 1.45 V before the threshold ramps\n"
    with pytest.raises(SimulationError, match="1 falls"):
        blocks.read_thresholds(unset, [0.897, 0.903])


def test_a_garbled_threshold_fails():
    with pytest.raises(SimulationError, match="garbled"):
        blocks.read_thresholds(THRESHOLD_LOG.replace("rise_v = 1.265149e+00", "rise_v = nan"), [0.897, 0.903])


RATIO_LOG = """
set_tap             =  9.875168e-01 from=  5.000000e-05 to=  6.000088e-05
set_vdd             =  1.349610e+00 from=  5.000000e-05 to=  6.000088e-05
set_ok              =  8.999708e-01
clear_tap           =  9.641568e-01 from=  7.000000e-05 to=  8.000000e-05
clear_vdd           =  1.349611e+00 from=  7.000000e-05 to=  8.000000e-05
clear_ok            =  1.450531e-08
"""


def test_ratios_read():
    ratios = blocks.read_ratios(RATIO_LOG)
    assert ratios["k_fall"] == pytest.approx(0.9875168 / 1.349610)
    assert ratios["k_rise"] == pytest.approx(0.9641568 / 1.349611)


def test_ratios_need_the_flag_in_each_state():
    with pytest.raises(SimulationError, match="not set"):
        blocks.read_ratios(RATIO_LOG.replace("8.999708e-01", "1.2e-08"))
    with pytest.raises(SimulationError, match="still set"):
        blocks.read_ratios(RATIO_LOG.replace("1.450531e-08", "8.99e-01"))


def test_ratio_missing_or_garbled_fails():
    with pytest.raises(SimulationError, match="clear_tap"):
        blocks.read_ratios("\n".join(line for line in RATIO_LOG.splitlines() if not line.startswith("clear_tap")))
    with pytest.raises(SimulationError, match="garbled"):
        blocks.read_ratios(RATIO_LOG.replace("1.349610e+00", "inf"))
    with pytest.raises(SimulationError, match="out of range"):
        blocks.read_ratios(RATIO_LOG.replace("9.875168e-01", "1.4"))


OFFSET_LOG = """
fall_tap            =  9.875606e-01
fall_vreg           =  9.881571e-01
rise_tap            =  9.640946e-01
rise_vreg           =  9.634880e-01
"""


def test_offsets_are_tap_less_vreg():
    fall, rise = blocks.read_offsets(OFFSET_LOG)
    assert fall == pytest.approx(-0.5965e-3, abs=1e-9)
    assert rise == pytest.approx(0.6066e-3, abs=1e-9)


def test_offset_missing_fails():
    with pytest.raises(SimulationError, match="rise_vreg"):
        blocks.read_offsets(OFFSET_LOG.replace("rise_vreg", "rise_vref"))


def test_fit_returns_the_ratios_and_the_mean_offset():
    truth = tokar.Linear(0.7317, 2e-6)
    ratios = {t: {"k_fall": truth.at(t), "k_rise": 0.7144} for t in blocks.TEMPERATURES}
    p = blocks.fit_flag(ratios, (-0.6e-3, 1.0e-3))
    assert p.k_fall.at(45) == pytest.approx(truth.at(45), rel=1e-9)
    assert p.k_rise.at(70) == pytest.approx(0.7144, rel=1e-9)
    assert p.offset == pytest.approx(0.2e-3, abs=1e-12)


def test_threshold_deck_is_the_bench_on_the_run_netlist():
    deck = blocks.threshold_deck(HEADER, NETLIST)
    assert "../cells" not in deck
    assert str(NETLIST) in deck and "tokar_bod.spice" not in deck
    assert "foreach vr 0.897 0.903" in deck and "vsupply supply 0 pwl(0 10m 10u 1.45)" in deck
    assert blocks.flag_vregs() == [0.897, 0.903]


def test_ratio_deck_holds_vdd_and_drives_code_valid():
    deck = blocks.ratio_deck(HEADER, NETLIST)
    assert "vvreg vreg0 0 0.9\n" in deck and "rcv vreg cv" not in deck
    assert "vcv cvs 0 pwl(0 0.9 80u 0.9 81u 0)" in deck
    # each tap is read 30 us after its change, past the filter's longest delay
    assert blocks.RATIO_WINDOWS["clear"][0] >= 81e-6 + 30e-6
    assert "tran 100n 0.000121 0 1u uic" in deck
    assert "vsupply supply 0 pwl(0 10m 10u 1.35)" in deck
    assert deck.count("XBOD vflag 0 vreg ibod iok cv cellok tokar_bod") == 1


def test_offset_ramp_crosses_each_tap_in_its_window():
    deck = blocks.offset_deck(HEADER, NETLIST)
    points = [float(x) for x in re.search(r"vvreg vreg0 0 pwl\(([^)]*)\)", deck)[1].split()]
    times, volts = points[0::2], points[1::2]
    set_tap, clear_tap = 1.35 * 30 / 41, 1.35 * 27.5 / 38.5
    # held under the clear tap while the flag sets, up through the set tap, down through the clear tap
    assert volts[0] == volts[1] < clear_tap
    assert volts[2] < set_tap < volts[3] and volts[4] > clear_tap > volts[5]
    assert (volts[3] - volts[2]) / (times[3] - times[2]) == pytest.approx(0.05e-3 / 1e-6, rel=1e-3)
    assert f"fall=1 from={times[2]:.6g} to={times[3]:.6g}" in deck
    assert f"rise=1 from={times[4]:.6g} to={times[5]:.6g}" in deck


def test_a_card_the_bench_lacks_fails():
    circuit, _ = blocks.flag_bench()
    with pytest.raises(SimulationError, match="vload"):
        blocks.swap(circuit, "vload", ["vload x 0 0"])
