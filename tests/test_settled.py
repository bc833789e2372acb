import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("settled", ROOT / "scripts" / "settled.py")
settled = importlib.util.module_from_spec(spec)
spec.loader.exec_module(settled)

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
    circuit, control = settled.parts(DECK, Path("/tmp/cells.spice"))
    assert control.startswith(".control") and control.rstrip().endswith(".endc")
    assert "ac dec" not in circuit and ".end\n" not in circuit
    assert '.include "/tmp/cells.spice"' in circuit
    assert f'.include "{ROOT / "benches" / "hookup.spice"}"' in circuit
    assert "tokar_cells.spice" not in circuit


def test_parts_need_one_supply_source():
    with pytest.raises(settled.SimulationError):
        settled.parts(DECK.replace("vsup vdd0 0 dc {vdd} ac 1\n", ""), Path("/tmp/cells.spice"))
    with pytest.raises(settled.SimulationError):
        settled.parts(DECK.replace("rsup", "vsup vdd0 0 1\nrsup"), Path("/tmp/cells.spice"))


def test_parts_need_a_control_block():
    with pytest.raises(settled.SimulationError):
        settled.parts(DECK.replace(".control", "*"), Path("/tmp/cells.spice"))


def test_nodesets_leave_out_device_nodes():
    text = settled.nodesets(".ic v(vreg) = 0.91\n.ic v(xdut.xcmp.tail) = 0.9\n.ic v(q.x#base) = 0.6\n")
    assert text == ".nodeset v(vreg)=0.91\n.nodeset v(xdut.xcmp.tail)=0.9\n"


def test_figures_pass_only_number_lines():
    log = "Doing analysis\nmin_db = 5.1136e+01\ndc_db = 6.6e+01\nv(vreg) = 1.0,2.0\n"
    assert settled.figures(log) == ["min_db = 5.1136e+01", "dc_db = 6.6e+01"]
    with pytest.raises(settled.SimulationError):
        settled.figures("Error: no such vector\n")
