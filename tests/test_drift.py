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



IC_TEXT = """* Intermediate Transient Solution
* Circuit: drift trim
* Recorded at simulation time: 0.00016
.ic v(vreg) = 0.9031
.ic v(xdut.xcore.xvrm.nc) = 0.6512
.ic v(xdut.xcmp.latch_p) = 0.0102
.ic v(xdut.xptat.xq1_1.qnpn13g2#collector) = 0.64
.ic v(clk) = 0.9
"""


def test_node_voltages_reads_each_line():
    found = dict(drift.node_voltages(IC_TEXT))
    assert found["vreg"] == pytest.approx(0.9031)
    assert found["xdut.xcore.xvrm.nc"] == pytest.approx(0.6512)
    assert len(found) == 5


def test_node_voltages_refuses_a_garbled_line():
    with pytest.raises(drift.SimulationError):
        drift.node_voltages(IC_TEXT + ".ic v(vdd) = 1.3V extra\n")


def test_node_voltages_needs_vreg():
    with pytest.raises(drift.SimulationError):
        drift.node_voltages(".ic v(xdut.ip) = 0.64\n")


def test_trimmed_nodesets_keep_the_chip_only():
    text = drift.trimmed_nodesets(IC_TEXT)
    assert ".nodeset v(vreg)=0.9031\n" in text
    assert ".nodeset v(xdut.xcore.xvrm.nc)=0.6512\n" in text
    assert ".nodeset v(xdut.xcmp.latch_p)=0.0102\n" in text
    assert "#" not in text and "v(clk)" not in text
    assert text.count(".nodeset") == 3


def test_hold_deck_sweeps_both_supplies_at_both_loads_for_each_code():
    deck = drift.hold_deck(".lib x y\n.temp 0\n.param vdd=1.3\n", Path("/tmp/cells.spice"), [12, 16])
    assert deck.count("dc vsup 1.3 1.2 -0.05\nlet hold_vreg = v(vreg)[2]") == 4
    assert deck.count("dc vsup 1.3 1.45 0.05\nlet hold_vreg = v(vreg)[3]") == 4
    assert deck.count("alter vils dc = 10.5u") == 2 and deck.count("alter vils dc = 0\n") == 2
    assert deck.index("alter vcode dc = 12") < deck.index("alter vcode dc = 16")
    assert deck.count("print hold_vreg") == 8
    assert ".include trimmed.nodeset" in deck
    assert deck.index("XDUT ") < deck.index("XLOAD ")


def test_hold_deck_takes_the_state_it_is_given():
    deck = drift.hold_deck(".lib x y\n.temp 70\n.param vdd=1.3\n", Path("/tmp/cells.spice"), [12, 16], state="settled70.nodeset")
    assert ".include settled70.nodeset" in deck and "trimmed.nodeset" not in deck


def test_settle_deck_ramps_the_supply_on_the_trimmed_code_and_writes_its_state():
    deck = drift.settle_deck(".lib x y\n.temp 0\n.param vdd=1.3\n", Path("/tmp/cells.spice"), 12, "settled0")
    assert "vsup vdd0 0 pwl(0 0.05 10u 1.3)" in deck and "vcode codev 0 12" in deck
    assert "wrnodev settled0.ic" in deck and deck.index("XDUT ") < deck.index("XLOAD ")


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
    assert "check_vreg" not in drift.hold_deck(header, Path("/tmp/cells.spice"), [12, 16])
    deck = drift.hold_deck(header, Path("/tmp/cells.spice"), [12, 16], check=True)
    tail = deck[deck.index("alter vsup dc = 1.3"):]
    assert "alter vils dc = 5.263u" in deck and "print check_vreg" in tail
    assert deck.rindex("alter vcode dc = 12") > deck.index("alter vcode dc = 16")
