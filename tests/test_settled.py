import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("settled", ROOT / "scripts" / "settled.py")
settled = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settled)

NETLIST = ROOT / "tests" / "cases" / "leaves.spice"

DECK = """TOKAR supply rejection
.include tokar_cells.spice
.include hookup.spice
.param iload=100u code=16

vsup vdd0 0 dc {vdd} ac 1
rsup vdd0 vdd 20

.control
ac dec 20 1 10k
print min_db
.endc
.end
"""


def test_parameters_take_the_run_values_and_keep_the_rest():
    text = settled.set_parameters(DECK, {"SIGNOFF_ILOAD": "0", "SIGNOFF_VDD": "1.2"})
    assert ".param iload=0 code=16" in text
    assert settled.set_parameters(DECK, {}) == DECK


def test_parts_split_circuit_and_control():
    circuit, control = settled.parts(DECK, NETLIST)
    assert control.startswith(".control") and control.rstrip().endswith(".endc")
    assert "ac dec" not in circuit and ".end\n" not in circuit
    assert f'.include "{NETLIST}"' in circuit
    assert "XDUT vdd 0 vreg" in circuit and "XLOAD vload" in circuit
    assert "tokar_cells.spice" not in circuit and "hookup.spice" not in circuit


def test_parts_need_one_supply_source():
    with pytest.raises(settled.SimulationError):
        settled.parts(DECK.replace("vsup vdd0 0 dc {vdd} ac 1\n", ""), NETLIST)
    with pytest.raises(settled.SimulationError):
        settled.parts(DECK.replace("rsup", "vsup vdd0 0 1\nrsup"), NETLIST)


def test_parts_need_a_control_block():
    with pytest.raises(settled.SimulationError):
        settled.parts(DECK.replace(".control", "*"), NETLIST)


def test_nodesets_leave_out_device_nodes():
    text = settled.nodesets(".ic v(vreg) = 0.91\n.ic v(xdut.xcmp.tail) = 0.9\n.ic v(q.x#base) = 0.6\n")
    assert text == ".nodeset v(vreg)=0.91\n.nodeset v(xdut.xcmp.tail)=0.9\n"


def test_figures_pass_only_number_lines():
    log = "Doing analysis\nmin_db = 5.1136e+01\ndc_db = 6.6e+01\nv(vreg) = 1.0,2.0\n"
    assert settled.figures(log) == ["min_db = 5.1136e+01", "dc_db = 6.6e+01"]
    with pytest.raises(settled.SimulationError):
        settled.figures("Error: no such vector\n")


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
    found = dict(settled.node_voltages(IC_TEXT))
    assert found["vreg"] == pytest.approx(0.9031)
    assert found["xdut.xcore.xvrm.nc"] == pytest.approx(0.6512)
    assert len(found) == 5


def test_node_voltages_refuses_a_garbled_line():
    with pytest.raises(settled.SimulationError):
        settled.node_voltages(IC_TEXT + ".ic v(vdd) = 1.3V extra\n")


def test_node_voltages_needs_vreg():
    with pytest.raises(settled.SimulationError):
        settled.node_voltages(".ic v(xdut.ip) = 0.64\n")


FLAT_CORE = """.subckt tokar_core vdd vreg vss ilim ip ib1 base ib2 trim0 trim1 trim2 trim3 trim4
X1 xvrm_nc xvrm_nbc vss vss npn13g2 nx=1
.ends
"""

SCHEMATIC_CORE = """.subckt tokar_core vdd vreg vss ilim ip ib1 base ib2 trim0 trim1 trim2 trim3 trim4
XVRM vdd vreg vss ip ib2 trim0 trim1 trim2 trim3 trim4 tokar_vrm
.ends
"""


def test_flat_core_is_told_from_the_schematic(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(FLAT_CORE)
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC_CORE)
    assert settled.core_is_flat(flat)
    assert not settled.core_is_flat(schematic)


def test_probe_names_follow_the_core():
    text = "iinj 0 xdut.xcore.xvrm_nc dc 0 ac 1\nlet a = v(xdut.xcore.xvbe_e1a)/v(xdut.xcore.sense)"
    assert settled.probe_names(text, True) == text
    assert settled.probe_names(text, False) == (
        "iinj 0 xdut.xcore.xvrm.nc dc 0 ac 1\nlet a = v(xdut.xcore.xvbe.e1a)/v(xdut.xcore.sense)")


def test_off_flags_mark_only_the_bipolars_that_are_off(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt core vdd vss b e\nXQon vdd b e vss npn13G2 Nx=1\n"
                     "XQdummy vss vss vss vss npn13G2 Nx=1\n.ends\n")
    circuit = f'.include "{cells}"\nxcore vdd 0 b e core\n'
    flags = settled.off_flags(circuit, [("vdd", 1.2), ("b", 0.7), ("e", 0.0)])
    assert flags == "alter @q.xcore.xqdummy.qnpn13g2[off]=1\n"


def test_off_flags_refuse_a_missing_include(tmp_path):
    circuit = f'.include "{tmp_path / "gone.spice"}"\nxcore vdd 0 b e core\n'
    with pytest.raises(settled.SimulationError):
        settled.off_flags(circuit, [("vdd", 1.2)])


def test_a_stalled_settle_runs_again_with_its_time_points_moved(tmp_path):
    decks = []

    def fake(deck, folder, stem):
        decks.append((stem, deck))
        if stem != "settle_method":
            raise settled.SimulationError(f"{stem}: doAnalyses: TRAN:  Timestep too small; time = 3.85e-05")
        return "ok"

    settled.settle("* circuit\n", tmp_path, run=fake)
    assert [stem for stem, _ in decks] == ["settle", "settle_second", "settle_method"]
    assert "tran 500n 150u uic" in decks[0][1] and "method=gear" in decks[0][1]
    assert "tran 375n 150u uic" in decks[1][1] and "method=gear" in decks[1][1]
    assert "tran 500n 150u uic" in decks[2][1] and "method=trap" in decks[2][1]
