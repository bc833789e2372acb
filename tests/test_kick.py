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


def load(folder, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_spice = load("scripts", "logic_spice")
kick = load("benches", "kick")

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


def test_decks_need_the_kit_lv_models():
    leaves = ROOT / "tests" / "cases" / "leaves.spice"
    with pytest.raises(kick.SimulationError, match="lv MOS"):
        kick.settle_deck(".temp 27\n", leaves, CASES / "logic.spice", [])
    with pytest.raises(kick.SimulationError, match="lv MOS"):
        kick.kick_deck(".temp 27\n", leaves, CASES / "logic.spice", [], "", [])


# the logic's state before the strobe

LOGIC = """.subckt tokar_trim clk busy count0 count1 count2 count3 vreg vss
x1 busy clk n1 rst vreg vss sg13g2_dfrbpq_1
x2 count0 clk n2 rst vreg vss sg13g2_dfrbpq_1
x3 count1 clk n3 rst vreg vss sg13g2_dfrbpq_1
x4 count2 clk n4 rst vreg vss sg13g2_dfrbpq_1
x5 count3 clk n5 rst vreg vss sg13g2_dfrbpq_1
x6 n1 busy vreg vss sg13g2_inv_1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN1 net5 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1 Q net5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2 net2 net5 VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_flip_flops_by_their_q_net():
    found = kick.flip_flops(LOGIC)
    assert sorted(found) == ["busy", "count0", "count1", "count2", "count3"]
    assert found["count2"] == ("x4", "sg13g2_dfrbpq_1", ["net2", "net5"])


def settled_levels():
    voltages = [("vreg", 0.91), ("xlogic.busy", 0.91), ("xlogic.x1.net5", 0.91), ("xlogic.x1.net2", 0.0),
                ("xlogic.n2", 0.91), ("xlogic.x6.inner", 0.5)]
    for bit, name in enumerate(("x2", "x3", "x4", "x5")):
        voltages += [(f"xlogic.count{bit}", 0.0), (f"xlogic.{name}.net5", 0.0), (f"xlogic.{name}.net2", 0.91)]
    return voltages


def test_preset_copies_the_flip_flop_that_holds_one():
    levels, held = kick.preset(settled_levels(), kick.flip_flops(LOGIC))
    ic = kick.ic_lines(levels)
    assert ".ic v(xlogic.x4.net5)=0.91\n" in ic
    assert ".ic v(xlogic.x4.net2)=0\n" in ic
    assert ".ic v(xlogic.count3)=0.91\n" in ic
    assert ".ic v(vreg)=0.91\n" in ic
    assert "xlogic.x4.net5" in held and "xlogic.count3" in held and "xlogic.n2" not in held


def test_gates_take_their_new_levels():
    levels, held = kick.preset(settled_levels(), kick.flip_flops(LOGIC))
    merged = kick.with_gates(levels, held, [("xlogic.n2", 0.0), ("xlogic.x6.inner", 0.2), ("xlogic.count3", 0.0)])
    assert merged["xlogic.n2"] == 0.0 and merged["xlogic.x6.inner"] == 0.2
    # a held node keeps its preset level
    assert merged["xlogic.count3"] == 0.91
    with pytest.raises(kick.SimulationError, match="xlogic.x6.inner"):
        kick.with_gates(levels, held, [("xlogic.n2", 0.0)])


def test_ports_of_the_logic_go_by_the_bench_nets():
    assert kick.bench_node("trim4") == "t4" and kick.bench_node("cmp_clk") == "cmpclk"
    assert kick.bench_node("n31") == "xlogic.n31"


def test_preset_needs_the_count_and_busy():
    with pytest.raises(kick.SimulationError, match="count3"):
        kick.preset([("vreg", 0.9)], kick.flip_flops(LOGIC.replace("x5 count3 clk n5 rst vreg vss sg13g2_dfrbpq_1\n", "")))
    with pytest.raises(kick.SimulationError, match="busy"):
        kick.preset([("vreg", 0.9)], kick.flip_flops(LOGIC.replace("x1 busy clk", "x1 idle clk")))


def test_preset_needs_every_node_of_the_model_flip_flop():
    with pytest.raises(KeyError):
        kick.preset([("vreg", 0.9), ("xlogic.busy", 0.9)], kick.flip_flops(LOGIC))


def values(**changes):
    strobe = kick.STROBE * 1e-6
    found = {"vreg_start": 0.91, "strobe_at": strobe + 3e-9, "trim4_v": 0.9, "done_v": 0.0,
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
    assert result["strobe_shift_mv"] == pytest.approx(0.1)
    assert result["quiet_uv"] == pytest.approx(5)
    assert result["edge_charge_pc"] == pytest.approx(0.1)
    assert result["strobe_charge_pc"] == pytest.approx(0.02 - 1e-9 * 213e-9 * 1e12)


def test_late_or_missing_strobe_fails():
    with pytest.raises(kick.SimulationError, match="cmp_clk rose"):
        kick.figures(values(strobe_at=kick.STROBE * 1e-6 + 0.5e-6))


def test_regulator_off_its_working_point_fails():
    with pytest.raises(kick.SimulationError, match="working point"):
        kick.figures(values(vreg_start=0.02))


def test_search_that_never_started_fails():
    with pytest.raises(kick.SimulationError, match="did not start"):
        kick.figures(values(trim4_v=0.0))


def test_measures_need_each_value_once():
    log = "\n".join(f"{name} = 1.0e-3" for name in kick.MEASURES)
    assert kick.measures(log)["edge_q"] == 1e-3
    with pytest.raises(kick.SimulationError, match="strobe_q"):
        kick.measures(log.replace("strobe_q = 1.0e-3", " meas tran strobe_q integ i(vlogic) failed!"))
