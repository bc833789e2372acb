import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import blocks, tokar  # noqa: E402
from spice_run import SimulationError  # noqa: E402


def parameters(**changes):
    flat = dict(
        ptat_gain=tokar.Linear(2.0, 0.0),
        rp=tokar.Linear(27.5e3, 0.0),
        r2=tokar.Linear(360e3, 0.0),
        rt=tokar.Linear(49e3, 0.0),
        rf=tokar.Linear(330.0, 0.0),
        ru=tokar.Linear(565.0, 0.0),
        ron=tokar.Linear(17.0, 0.0),
        q2=tokar.Junction(0.64, 1.17, 4.0),
        qc=tokar.Junction(0.585, 1.17, 4.0),
        zout=5.0,
        sline=2e-4,
    )
    flat.update(changes)
    return tokar.Parameters(**flat)


def test_delta_vbe_of_the_ratio():
    assert tokar.thermal_voltage(300 - tokar.KELVIN) * math.log(24) == pytest.approx(0.0822, abs=2e-4)


def test_ptat_rises_and_vbe_falls():
    p = parameters()
    assert tokar.ip(p, 70) > tokar.ip(p, 27) > tokar.ip(p, 0)
    assert p.q2.at(0) > p.q2.at(27) > p.q2.at(70)
    assert p.q2.at(27) == pytest.approx(0.64)


def test_output_by_hand():
    p = parameters()
    ip = 2 * tokar.thermal_voltage(27) * math.log(24) / 27.5e3
    ic = 0.585 / 360e3
    expected = 0.64 + ip * (49e3 + 330 + 13 * 565 + 5 * 17) - ic * 49e3 - 5.0 * 50e-6 + 2e-4 * 0.1
    assert tokar.vreg(p, 27, 13, 1.4, 50e-6) == pytest.approx(expected, abs=1e-9)


def test_factor_of_two_and_sign_are_seen():
    p = parameters()
    good = tokar.vreg(p, 27, 13)
    doubled = tokar.vreg(parameters(ptat_gain=tokar.Linear(4.0, 0.0)), 27, 13)
    assert doubled - good > 0.2
    # ic lowers the output: a larger r2 must raise it
    assert tokar.vreg(parameters(r2=tokar.Linear(720e3, 0.0)), 27, 13) > good


def test_one_step_is_ip_times_a_unit():
    p = parameters()
    for code in (0, 7, 15, 30):
        step = tokar.vreg(p, 27, code + 1) - tokar.vreg(p, 27, code)
        assert step == pytest.approx(tokar.ip(p, 27) * 565.0, rel=1e-9)


def test_centring_puts_the_mid_code_on_target_with_no_slope():
    p = parameters(rt=tokar.Linear(49e3, 1.7e-4), r2=tokar.Linear(360e3, 1.7e-4))
    rt, r2 = tokar.centre(p)
    centred = tokar.with_offsets(p, resistor_factors={"rt": rt, "r2": r2})
    at = tokar.vreg(centred, 27, tokar.MID_CODE, tokar.TRIM_VDD, tokar.TRIM_LOAD)
    assert at == pytest.approx(tokar.TARGET, abs=1e-6)
    slope = tokar.vreg(centred, 28, tokar.MID_CODE, tokar.TRIM_VDD, tokar.TRIM_LOAD) - tokar.vreg(centred, 26, tokar.MID_CODE, tokar.TRIM_VDD, tokar.TRIM_LOAD)
    assert abs(slope) < 2e-6
    # a shorter rtop at the start takes a larger factor
    assert rt < tokar.centre(parameters(rt=tokar.Linear(47e3, 1.7e-4), r2=tokar.Linear(360e3, 1.7e-4)))[0]


def test_centring_out_of_reach_fails():
    with pytest.raises(tokar.ModelError):
        tokar.centre(parameters(q2=tokar.Junction(0.2, 1.17, 4.0)))


def test_search_keeps_bits_at_or_below_the_reference():
    p = parameters()
    code = tokar.trim_code(p)
    at = tokar.vreg(p, tokar.TRIM_TEMP, code, tokar.TRIM_VDD, tokar.TRIM_LOAD)
    assert at <= tokar.VREF_TEST
    if code < tokar.CODES - 1:
        assert tokar.vreg(p, tokar.TRIM_TEMP, code + 1, tokar.TRIM_VDD, tokar.TRIM_LOAD) > tokar.VREF_TEST


def test_junction_fit_returns_its_points():
    truth = tokar.Junction(0.64, 1.15, 3.6)
    temps = (0.0, 27.0, 70.0)
    fitted = tokar.fit_junction(temps, [truth.at(t) for t in temps])
    for t in (0.0, 45.0, 70.0):
        assert fitted.at(t) == pytest.approx(truth.at(t), abs=1e-6)


def test_code_out_of_range():
    with pytest.raises(tokar.ModelError):
        tokar.r1(parameters(), 27, 32)


LOG = """
ip                  =  -6.004e-06 from=  4.0e-05 to=  5.0e-05
ib1                 =  -3.976e-07 from=  4.0e-05 to=  5.0e-05
ib2                 =  -9.725e-07 from=  4.0e-05 to=  5.0e-05
ilim                =  -9.795e-06 from=  4.0e-05 to=  5.0e-05
vbe2                =  6.409e-01 from=  4.0e-05 to=  5.0e-05
vbec                =  5.853e-01 from=  4.0e-05 to=  5.0e-05
unit_collector      =  1.997e-06 from=  4.0e-05 to=  5.0e-05
ron_current         =  1.154e-05 from=  4.0e-05 to=  5.0e-05
rt_current          =  4.068e-06 from=  4.0e-05 to=  5.0e-05
rf_current          =  3.059e-05 from=  4.0e-05 to=  5.0e-05
ru_current          =  1.770e-05 from=  4.0e-05 to=  5.0e-05
r2_current          =  1.667e-06 from=  4.0e-05 to=  5.0e-05
rp_current          =  2.903e-06 from=  4.0e-05 to=  5.0e-05
"""


def test_block_figures_read():
    figures = blocks.read_figures(LOG)
    assert figures["ip"] == pytest.approx(6.004e-6)
    assert figures["rt"] == pytest.approx(0.2 / 4.068e-6)
    assert figures["beta"] == pytest.approx(1.997 / 0.003, rel=1e-6)


def test_missing_block_figure_fails():
    with pytest.raises(SimulationError, match="vbec"):
        blocks.read_figures("\n".join(line for line in LOG.splitlines() if not line.startswith("vbec")))


def test_garbled_block_figure_fails():
    with pytest.raises(SimulationError, match="garbled"):
        blocks.read_figures(LOG.replace("6.409e-01", "nan(ind)"))


def test_fit_refuses_a_missing_figure():
    figures = blocks.read_figures(LOG)
    runs = {t: dict(figures) for t in blocks.TEMPERATURES}
    runs[27.0].update(ip_noise=1e-20, ib1_noise=1e-20)
    del runs[70.0]["r2"]
    with pytest.raises(tokar.ModelError, match="r2"):
        blocks.fit(runs, 5.0, 2e-4)
