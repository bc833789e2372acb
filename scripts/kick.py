#!/usr/bin/env python3
"""Supply kick on vreg at the comparator's strobe, with the trim logic as the kit's standard
cells in transistors on vreg, running its search against the whole regulator."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_spice import NetlistError, build  # noqa: E402
from spice_run import NUMBER, SimulationError, bench_text, includes, simulate  # noqa: E402

# tester timing, in us: the clock starts once the regulator has settled from its supply
# ramp, reset and start are released between clock edges
CLOCK_START = 40.0
RESET_RELEASE = CLOCK_START + 0.75
START_RISE = CLOCK_START + 1.25
# start is seen on the second rising edge, the settle count then runs 16 clocks, and the
# strobe leaves on the falling edge after the count's last rising edge
EDGE = CLOCK_START + 18.0
STROBE = EDGE + 0.5
STOP = STROBE + 0.3

# windows, in ns: the level is taken just ahead of the clock edge
AHEAD = 10
# the comparator's latch fires about 230 ns after cmp_clk rises, so this window holds what
# its input stages settle on, and leaves out the latch's own draw
DECISION = 200
# cmp_clk must rise within this of the falling clock edge
LAUNCH = 100
# A step of 50 ns or more lands on the first clock edge after reset with the shunt npn's
# self-heating at NaN, and ngspice then cuts the step to nothing.
STEP = "20n"
TESTER = "0.9"
# the comparator's filtered inputs, on which its first stage decides; a drawn comparator
# must label them in its top cell
INPUTS = ("xdut.xcmp.inp_filtered", "xdut.xcmp.inn_filtered")

MEASURES = ("strobe_at", "trim4_v", "done_v", "strobe_ref", "strobe_max", "strobe_min", "strobe_q",
            "strobe_i0", "edge_ref", "edge_max", "edge_min", "edge_q", "edge_i0", "quiet_max", "quiet_min",
            "input_ref", "input_max", "input_min")


def tester_sources():
    """Clock, reset and start, each through 1 kohm with 5 ns edges."""
    return "\n".join([
        f"vclk clk_t 0 pulse(0 {TESTER} {CLOCK_START:g}u 5n 5n 495n 1u)",
        "rclk clk_t clk 1k",
        f"vrst rst_t 0 pwl(0 0 {RESET_RELEASE:g}u 0 {RESET_RELEASE + 0.005:g}u {TESTER})",
        "rrst rst_t rst_n 1k",
        f"vstart start_t 0 pwl(0 0 {START_RISE:g}u 0 {START_RISE + 0.005:g}u {TESTER})",
        "rstart start_t start 1k",
    ]) + "\n"


def logic_instance(pins):
    """The logic on its own supply node, which an ammeter joins to vreg."""
    nets = {"clk": "clk", "rst_n": "rst_n", "start": "start", "cmp_out": "cmpout", "cmp_clk": "cmpclk",
            "done": "done", "vreg": "vlogic", "vss": "0"}
    nets.update({f"trim{bit}": f"t{bit}" for bit in range(5)})
    missing = [pin for pin in pins if pin not in nets]
    if missing or len(set(pins)) != len(nets):
        raise SimulationError(f"the logic's pins do not match the bench: {' '.join(pins)}")
    return f"XLOGIC {' '.join(nets[pin] for pin in pins)} tokar_trim\n"


def control():
    fall, edge = STROBE * 1e-6 - AHEAD * 1e-9, EDGE * 1e-6 - AHEAD * 1e-9
    quiet = (edge + 0.3e-6, fall)
    lines = [
        f"tran {STEP} {STOP:g}u uic",
        "meas tran strobe_at when v(cmpclk)=0.45 rise=1",
        f"meas tran trim4_v find v(t4) at={EDGE - 1:g}u",
        f"meas tran done_v find v(done) at={EDGE - 1:g}u",
        f"let strobe_end = strobe_at + {DECISION}n",
        f"let edge_end = strobe_end - {fall - edge:.6g}",
        f"meas tran strobe_ref find v(vreg) at={fall:.6g}",
        f"meas tran strobe_max max v(vreg) from={fall:.6g} to=$&strobe_end",
        f"meas tran strobe_min min v(vreg) from={fall:.6g} to=$&strobe_end",
        f"meas tran strobe_q integ i(vlogic) from={fall:.6g} to=$&strobe_end",
        f"meas tran strobe_i0 avg i(vlogic) from={quiet[0]:.6g} to={quiet[1]:.6g}",
        f"meas tran edge_ref find v(vreg) at={edge:.6g}",
        f"meas tran edge_max max v(vreg) from={edge:.6g} to=$&edge_end",
        f"meas tran edge_min min v(vreg) from={edge:.6g} to=$&edge_end",
        f"meas tran edge_q integ i(vlogic) from={edge:.6g} to=$&edge_end",
        f"meas tran edge_i0 avg i(vlogic) from={edge - 0.3e-6:.6g} to={edge:.6g}",
        f"meas tran quiet_max max v(vreg) from={quiet[0]:.6g} to={quiet[1]:.6g}",
        f"meas tran quiet_min min v(vreg) from={quiet[0]:.6g} to={quiet[1]:.6g}",
        f"let input = v({INPUTS[0]}) - v({INPUTS[1]})",
        f"meas tran input_ref find input at={fall:.6g}",
        f"meas tran input_max max input from={fall:.6g} to=$&strobe_end",
        f"meas tran input_min min input from={fall:.6g} to=$&strobe_end",
    ]
    saved = " ".join(f"v({net})" for net in ("vreg", "cmpclk", "t4", "done", *INPUTS))
    return f".save {saved} i(vlogic)\n.control\n" + "\n".join(lines) + "\n.endc\n"


def deck(header, netlist, pins):
    if not re.search(r"(?im)^\s*\.lib\s+\S*cornerMOSlv\.lib\s", header):
        raise SimulationError("the header does not load the kit's lv MOS models, which the cells use")
    return (f"* kick, trim logic in transistors on vreg, strobe against a clock edge\n{header}{includes(netlist)}"
            f".include logic.spice\n.param iload=50u\n"
            f"vsup vdd0 0 pwl(0 0.05 10u {{vdd}})\nrsup vdd0 vdd 20\n"
            f"{tester_sources()}"
            f"XDUT vdd 0 vreg t0 t1 t2 t3 t4 cmpclk cmpout vref tokar\n"
            f"{bench_text('load_stage.spice')}\nvils ilset 0 {{iload/9.5}}\n"
            f"vlogic vreg vlogic 0\n{logic_instance(pins)}"
            f".option reltol=1e-4 method=gear\n{control()}.end\n")


def measures(log):
    """Each measure's one value; a missing or repeated one is an error."""
    found = {}
    for name in MEASURES:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})", log)
        if len(values) != 1:
            raise SimulationError(f"{name} was measured {len(values)} times, not once")
        found[name] = float(values[0])
    return found


def figures(values):
    """The kicks in uV and the logic's charge in pC, once the search is seen to run."""
    strobe = STROBE * 1e-6
    if not strobe <= values["strobe_at"] <= strobe + LAUNCH * 1e-9:
        raise SimulationError(f"cmp_clk rose at {values['strobe_at'] * 1e6:.4f} us, not on the falling edge at {STROBE:g} us")
    if values["trim4_v"] < 0.45 or values["done_v"] > 0.45:
        raise SimulationError("the search did not start: trim4 low or done high before the strobe")
    window = values["strobe_at"] + DECISION * 1e-9 - (strobe - AHEAD * 1e-9)

    def excursion(name):
        level = values[f"{name}_ref"]
        return 1e6 * max(values[f"{name}_max"] - level, level - values[f"{name}_min"])

    def charge(name):
        return 1e12 * (values[f"{name}_q"] - values[f"{name}_i0"] * window)

    return {
        "kick_strobe_uv": excursion("strobe"),
        "input_shift_uv": excursion("input"),
        "kick_edge_uv": excursion("edge"),
        "quiet_uv": 1e6 * (values["quiet_max"] - values["quiet_min"]),
        "strobe_charge_pc": charge("strobe"),
        "edge_charge_pc": charge("edge"),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    pins, flops, cells = build(folder / "logic.spice")
    print(f"kick: {cells} cells, {flops} flip-flops", file=sys.stderr)
    log = simulate(deck(header, netlist, pins), folder, "kick")
    for name, value in figures(measures(log)).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, NetlistError, KeyError, OSError, ValueError) as error:
        print(f"kick: {error}", file=sys.stderr)
        sys.exit(1)
