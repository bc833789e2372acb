import importlib.util
import json
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kick"
sys.path.insert(0, str(ROOT / "scripts"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_spice = load("logic_spice")
kick = load("kick")

CELLS = (CASES / "cells.spice").read_text()


def module():
    return json.loads((CASES / "module.json").read_text())


# cell netlist

def test_kit_cells_reads_pins_and_devices():
    cells = logic_spice.kit_cells(CELLS)
    assert cells["sg13g2_nand2_1"][0] == ["Y", "A", "B", "VDD", "VSS"]
    assert len(cells["sg13g2_nand2_1"][1]) == 4


def test_unread_line_fails():
    with pytest.raises(logic_spice.NetlistError, match="not read"):
        logic_spice.kit_cells(CELLS.replace("XP0 Y A VDD VDD", "MP0 Y A VDD VDD", 1))
    with pytest.raises(logic_spice.NetlistError, match="not read"):
        logic_spice.kit_cells(CELLS + "+ w=1u\n")


def test_cell_without_ends_fails():
    with pytest.raises(logic_spice.NetlistError, match="no .ends"):
        logic_spice.kit_cells(CELLS.rsplit(".ends", 1)[0])


def test_device_without_junctions_fails():
    text = CELLS.replace(" ad=2.516e-13 as=2.516e-13", "", 1)
    with pytest.raises(logic_spice.NetlistError, match="ad, as"):
        logic_spice.spice(module(), logic_spice.kit_cells(text))


def test_device_of_another_model_fails():
    text = CELLS.replace("sg13_lv_pmos", "sg13_hv_pmos", 1)
    with pytest.raises(logic_spice.NetlistError, match="not an lv MOS"):
        logic_spice.spice(module(), logic_spice.kit_cells(text))


# mapped netlist

def test_spice_joins_cells_on_named_nets():
    text, pins = logic_spice.spice(module(), logic_spice.kit_cells(CELLS))
    assert pins == ["a", "b", "y0", "y1", "vreg", "vss"]
    assert ".subckt tokar_trim a b y0 y1 vreg vss" in text
    assert "x1 n6 a b vreg vss sg13g2_nand2_1" in text
    assert "x2 y0 n6 vreg vss sg13g2_inv_1" in text
    assert "x3 y1 y0 vreg vss sg13g2_inv_1" in text
    assert text.count(".subckt sg13g2_inv_1 ") == 1


def test_missing_cell_definition_fails():
    cells = logic_spice.kit_cells(CELLS)
    del cells["sg13g2_inv_1"]
    with pytest.raises(logic_spice.NetlistError, match="no cell sg13g2_inv_1"):
        logic_spice.spice(module(), cells)


def test_pin_unknown_to_the_kit_fails():
    design = module()
    design["cells"]["$abc$2$inv"]["connections"]["B"] = [3]
    with pytest.raises(logic_spice.NetlistError, match="no pin B"):
        logic_spice.spice(design, logic_spice.kit_cells(CELLS))


def test_unconnected_pin_fails():
    design = module()
    del design["cells"]["$abc$1$nand"]["connections"]["B"]
    with pytest.raises(logic_spice.NetlistError, match="pin B"):
        logic_spice.spice(design, logic_spice.kit_cells(CELLS))


def test_constant_on_a_pin_fails():
    design = module()
    design["cells"]["$abc$1$nand"]["connections"]["B"] = ["x"]
    with pytest.raises(logic_spice.NetlistError, match="pin B"):
        logic_spice.spice(design, logic_spice.kit_cells(CELLS))


def test_ports_on_one_net_fail():
    design = module()
    design["ports"]["y"]["bits"] = [2, 5]
    with pytest.raises(logic_spice.NetlistError, match="shares its net"):
        logic_spice.spice(design, logic_spice.kit_cells(CELLS))


def test_net_named_as_a_supply_fails():
    design = module()
    design["netnames"]["vreg"] = {"hide_name": 0, "bits": [6]}
    with pytest.raises(logic_spice.NetlistError, match="vreg"):
        logic_spice.spice(design, logic_spice.kit_cells(CELLS))


def test_flip_flops_leave_out_delay_cells():
    design = {"cells": {"a": {"type": "sg13g2_dfrbpq_1"}, "b": {"type": "sg13g2_dlhq_1"},
                        "c": {"type": "sg13g2_dlygate4sd3_1"}, "d": {"type": "sg13g2_inv_1"}}}
    assert logic_spice.flip_flops(design) == 2


@pytest.mark.skipif(not shutil.which("yosys") or "PDK_ROOT" not in os.environ, reason="needs yosys and the kit")
def test_trim_logic_maps_to_kit_cells(tmp_path):
    pins, flops, cells = logic_spice.build(tmp_path / "logic.spice")
    assert pins == ["clk", "rst_n", "start", "cmp_out", "trim0", "trim1", "trim2", "trim3", "trim4",
                    "cmp_clk", "done", "vreg", "vss"]
    assert flops == 19 and cells > flops
    assert kick.logic_instance(pins).startswith("XLOGIC clk rst_n start cmpout t0 t1 t2 t3 t4 cmpclk done vlogic 0 ")


# bench

def test_logic_instance_refuses_other_pins():
    with pytest.raises(kick.SimulationError):
        kick.logic_instance(["clk", "rst_n", "start", "cmp_out", "trim0", "cmp_clk", "done", "vreg", "vss"])


def test_deck_needs_the_kit_lv_models():
    with pytest.raises(kick.SimulationError, match="lv MOS"):
        kick.deck(".temp 27\n", ROOT / "tests" / "cases" / "leaves.spice", [])


def values(**changes):
    strobe = kick.STROBE * 1e-6
    found = {"strobe_at": strobe + 3e-9, "trim4_v": 0.9, "done_v": 0.0,
             "strobe_ref": 0.9, "strobe_max": 0.90001, "strobe_min": 0.89998, "strobe_q": 2e-14, "strobe_i0": 1e-9,
             "edge_ref": 0.9, "edge_max": 0.90002, "edge_min": 0.89990, "edge_q": 1e-13, "edge_i0": 0.0,
             "quiet_max": 0.900005, "quiet_min": 0.9, "input_ref": -0.0017, "input_max": -0.0016,
             "input_min": -0.0018}
    found.update(changes)
    return found


def test_figures_from_measures():
    result = kick.figures(values())
    assert result["kick_strobe_uv"] == pytest.approx(20)
    assert result["kick_edge_uv"] == pytest.approx(100)
    assert result["input_shift_uv"] == pytest.approx(100)
    assert result["quiet_uv"] == pytest.approx(5)
    assert result["edge_charge_pc"] == pytest.approx(0.1)
    assert result["strobe_charge_pc"] == pytest.approx(0.02 - 1e-9 * 213e-9 * 1e12)


def test_late_or_missing_strobe_fails():
    with pytest.raises(kick.SimulationError, match="cmp_clk rose"):
        kick.figures(values(strobe_at=kick.STROBE * 1e-6 + 0.5e-6))


def test_search_that_never_started_fails():
    with pytest.raises(kick.SimulationError, match="did not start"):
        kick.figures(values(trim4_v=0.0))


def test_measures_need_each_value_once():
    log = "\n".join(f"{name} = 1.0e-3" for name in kick.MEASURES)
    assert kick.measures(log)["edge_q"] == 1e-3
    with pytest.raises(kick.SimulationError, match="strobe_q"):
        kick.measures(log.replace("strobe_q = 1.0e-3", " meas tran strobe_q integ i(vlogic) failed!"))
