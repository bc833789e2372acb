#!/usr/bin/env python3
"""Supply kick on vreg at the comparator's strobe, with the trim logic as the kit's standard
cells in transistors on vreg beside the whole regulator (design review finding 10).

A settling run powers the chip up, releases reset, raises start and gives the clock the two
rising edges that begin the search (busy, trim 10000, count 0); the clock then stays low while
vreg settles at code 16, and every node voltage is written. The kick run's operating point
holds those voltages with the count's flip-flops set to 15, as the 16-clock wait leaves them
before its last rising edge, and the logic's gates at the levels of a 1 ps run of the logic
alone. The kick run then simulates that rising edge and the falling edge that raises cmp_clk.
This spares fifteen clock cycles of the logic's transistors: the whole search took 8 minutes
a corner, and at tt (1.35 V) its figures lie within 0.05 mV and 0.02 pC of these.

The settling run's two edges come before vreg has settled, so it runs at 100 ns (the same
settled vreg to the microvolt as at 20 ns at every corner, in half the time), and at 20 ns
once more if it stalls; in the whole search, steps of 50 ns or more stalled on the first edge
after reset with the shunt npn's self-heating at NaN. The kick run is run once more at 5 ns
if it stalls at 20 ns, and both logs are kept.

Prints strobe_shift_mv, the move of the comparator's filtered input difference from the
strobe's falling clock edge to its decision (row strobe_shift), with the kicks on vreg at the
strobe and at the rising edge before it, the logic's charge at each, and the settling left."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_spice import NetlistError, build, kit_cells  # noqa: E402
from drift import corner_header, values  # noqa: E402
from settled import SHUNT, node_voltages, off_flags  # noqa: E402
from spice_run import NUMBER, SimulationError, bench_text, includes, simulate, simulate_finer  # noqa: E402

# settling run, us
RAMP = 10.0
RESET_RELEASE = 12.75
START_RISE = 13.25
# start seen at the second
FIRST_EDGES = (13.0, 14.0)
# ss settles past 40 us
SETTLED = 70.0
SETTLE_LIMIT = 50e-6
# kick run, us
EDGE = 1.0
STROBE = EDGE + 0.5
STOP = STROBE + 0.3
COUNT = ("count0", "count1", "count2", "count3")
# holds 1, same clock phase
HOLDS_ONE = "busy"

# windows, ns
AHEAD = 10
# before the latch fires
DECISION = 200
# cmp_clk after the edge
LAUNCH = 100
STEP = "20n"
SETTLE_STEP = "100n"
# the kick run stalled on its first step at ff with the centred core, and ran through at 5 ns
KICK_FINE_STEP = "5n"
TESTER = "0.9"
# trim conditions
TRIM_TEMP, TRIM_VDD = 27, 1.3
# code 16 within trim range
VREG_RANGE = (0.85, 0.95)
# labelled in a drawn comparator
INPUTS = ("xdut.xcmp.inp_filtered", "xdut.xcmp.inn_filtered")
STORAGE = r"sg13g2_(s?df|dl[hl])"
CONTROL = ".control\n"

MEASURES = ("vreg_start", "strobe_at", "trim4_v", "done_v", "strobe_ref", "strobe_max", "strobe_min", "strobe_q",
            "strobe_i0", "edge_ref", "edge_max", "edge_min", "edge_q", "edge_i0", "quiet_max", "quiet_min",
            "input_ref", "input_max", "input_min")


def settle_sources():
    """Supply ramp; reset, start and two clock pulses through 1 kohm with 5 ns edges."""
    points = ["0 0"]
    for rise in FIRST_EDGES:
        points += [f"{rise:g}u 0", f"{rise + 0.005:g}u {TESTER}", f"{rise + 0.5:g}u {TESTER}", f"{rise + 0.505:g}u 0"]
    return "\n".join([
        f"vsup vdd0 0 pwl(0 0.05 {RAMP:g}u {{vdd}})",
        f"vclk clk_t 0 pwl({' '.join(points)})",
        "rclk clk_t clk 1k",
        f"vrst rst_t 0 pwl(0 0 {RESET_RELEASE:g}u 0 {RESET_RELEASE + 0.005:g}u {TESTER})",
        "rrst rst_t rst_n 1k",
        f"vstart start_t 0 pwl(0 0 {START_RISE:g}u 0 {START_RISE + 0.005:g}u {TESTER})",
        "rstart start_t start 1k",
    ]) + "\n"


def kick_sources():
    """The settled supply, reset released and start high, the clock low until the edge."""
    return "\n".join([
        "vsup vdd0 0 {vdd}",
        f"vclk clk_t 0 pulse(0 {TESTER} {EDGE:g}u 5n 5n 495n 1u)",
        "rclk clk_t clk 1k",
        f"vrst rst_t 0 {TESTER}",
        "rrst rst_t rst_n 1k",
        f"vstart start_t 0 {TESTER}",
        "rstart start_t start 1k",
    ]) + "\n"


# vlogic: ammeter to vreg
PORT_NETS = {"clk": "clk", "rst_n": "rst_n", "start": "start", "cmp_out": "cmpout", "cmp_clk": "cmpclk",
             "done": "done", "vreg": "vlogic", "vss": "0", **{f"trim{bit}": f"t{bit}" for bit in range(5)}}


def bench_node(net):
    """The bench's name of a net of the logic."""
    return PORT_NETS.get(net, f"xlogic.{net}")


def logic_instance(pins):
    """The logic's instance on the bench's nets."""
    nets = PORT_NETS
    missing = [pin for pin in pins if pin not in nets]
    if missing or len(set(pins)) != len(nets):
        raise SimulationError(f"the logic's pins do not match the bench: {' '.join(pins)}")
    return f"XLOGIC {' '.join(nets[pin] for pin in pins)} tokar_trim\n"


def circuit(header, netlist, logic, pins, sources):
    if not re.search(r"(?im)^\s*\.lib\s+\S*cornerMOSlv\.lib\s", header):
        raise SimulationError("the header does not load the kit's lv MOS models, which the cells use")
    return (f"{header}{includes(netlist)}.include \"{logic}\"\n.param iload=50u\n"
            f"{sources}rsup vdd0 vdd 20\n"
            f"rcv done cv 1k\nXDUT vdd 0 vreg t0 t1 t2 t3 t4 cmpclk cmpout vref cv cellok tokar\ncok cellok 0 5f\n"
            f"{bench_text('load_stage.spice')}\nvils ilset 0 {{iload/9.5}}\n"
            f"vlogic vreg vlogic 0\n{logic_instance(pins)}"
            f".option reltol=1e-4 method=gear\n")


def settle_deck(header, netlist, logic, pins):
    control = (f".save v(vreg) v(t4) v(done)\n.control\ntran {SETTLE_STEP} {SETTLED:g}u uic\n"
               f"meas tran settle_trim4 find v(t4) at={SETTLED - 1:g}u\nmeas tran settle_done find v(done) at={SETTLED - 1:g}u\n"
               f"meas tran settle_drift pp v(vreg) from={SETTLED - 5:g}u to={SETTLED:g}u\nwrnodev settled.ic\n.endc\n")
    return (f"* kick settling: power-up, reset, start and the first two clock edges, then settling at code 16\n"
            f"{circuit(header, netlist, logic, pins, settle_sources())}{control}.end\n")


def flip_flops(text):
    """{Q net: (instance, cell, the cell's inner nets)} of the logic's flip-flops, from its netlist."""
    cells = {name: ([pin.lower() for pin in pins], [line.lower().split() for line in lines])
             for name, (pins, lines) in kit_cells(text).items()}
    if "tokar_trim" not in cells:
        raise SimulationError("the logic's netlist has no tokar_trim")
    found = {}
    for words in cells["tokar_trim"][1]:
        names = [word for word in words[1:] if "=" not in word]
        nets, kind = names[:-1], names[-1]
        if re.match(STORAGE, kind):
            if kind not in cells or "q" not in cells[kind][0]:
                raise SimulationError(f"the logic's netlist has no cell {kind} with a pin Q")
            pins, devices = cells[kind]
            inner = {net for device in devices for net in [w for w in device[1:] if "=" not in w][:-1]}
            found[nets[pins.index("q")]] = (words[0], kind, sorted(inner - set(pins)))
    return found


def preset(voltages, flops):
    """The settled node voltages with the count's flip-flops set to 1, as the flip-flop
    HOLDS_ONE holds it; and the nodes of every flip-flop, with their Q nets."""
    levels = dict(voltages)
    for name in (HOLDS_ONE, *COUNT):
        if name not in flops:
            raise SimulationError(f"the logic has no flip-flop on {name}")
    source, kind, inner = flops[HOLDS_ONE]
    for name in COUNT:
        target, target_kind, _ = flops[name]
        if target_kind != kind:
            raise SimulationError(f"{name} is a {target_kind}, {HOLDS_ONE} a {kind}")
        for net in inner:
            levels[f"xlogic.{target}.{net}"] = levels[f"xlogic.{source}.{net}"]
        levels[bench_node(name)] = levels[bench_node(HOLDS_ONE)]
    held = {bench_node(q) for q in flops}
    held.update(f"xlogic.{instance}.{net}" for instance, _, nets in flops.values() for net in nets)
    return levels, held


def ic_lines(levels):
    return "".join(f".ic v({node})={volts:.9g}\n" for node, volts in levels.items())


# held while gates settle
INPUT_NETS = ("clk", "rst_n", "start", "cmpout")


def gates_deck(header, logic, pins, levels, held):
    """The logic alone on the settled vreg, its inputs at their settled levels and its
    flip-flops held as preset, for 1 ps: the gates take the levels of the new count."""
    sources = "".join(f"vin_{net} {net} 0 {levels[net]:.9g}\n" for net in INPUT_NETS)
    return (f"* kick gates: the logic's gates at the preset count\n{header}.include \"{logic}\"\n"
            f"vlogic vlogic 0 {levels['vreg']:.9g}\n{sources}{logic_instance(pins)}"
            f"{ic_lines({node: levels[node] for node in sorted(held)})}"
            f".control\ntran 1p 1p\nwrnodev gates.ic\n.endc\n.end\n")


def with_gates(levels, held, gates):
    """The preset levels, with the logic's other nodes at the gates run's levels."""
    found = dict(gates)
    merged = dict(levels)
    for node in levels:
        if node.startswith("xlogic.") and node not in held:
            if node not in found:
                raise SimulationError(f"the gates run gave no level for {node}")
            merged[node] = found[node]
    return merged


def control():
    fall, edge = STROBE * 1e-6 - AHEAD * 1e-9, EDGE * 1e-6 - AHEAD * 1e-9
    quiet = (edge + 0.3e-6, fall)
    lines = [
        f"tran {STEP} {STOP:g}u",
        f"meas tran vreg_start find v(vreg) at={EDGE / 2:g}u",
        "meas tran strobe_at when v(cmpclk)=0.45 rise=1",
        f"meas tran trim4_v find v(t4) at={EDGE - 0.1:g}u",
        f"meas tran done_v find v(done) at={EDGE - 0.1:g}u",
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
    return f".save {saved} i(vlogic)\n{CONTROL}" + "\n".join(lines) + "\n.endc\n"


def kick_deck(header, netlist, logic, pins, ic, voltages):
    """The kick run's operating point holds every node at the settled state (.ic), the logic's
    at the preset count, with the bipolars that are off there flagged off and the 1e14 ohm
    shunts of settled.py, without which Newton meets NaN in a self-heating node and falls to
    gmin stepping. Gates held at levels of the old count stalled the first step at ff."""
    body = circuit(header, netlist, logic, pins, kick_sources())
    flags = off_flags(body, voltages)
    return (f"* kick, trim logic in transistors on vreg, strobe against a clock edge\n{body}"
            f"* the settled state, count at 15\n{ic}{SHUNT}{control().replace(CONTROL, CONTROL + flags, 1)}.end\n")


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
    if not VREG_RANGE[0] <= values["vreg_start"] <= VREG_RANGE[1]:
        raise SimulationError(f"vreg starts at {values['vreg_start']:.4f} V, not at the regulator's working point")
    window = values["strobe_at"] + DECISION * 1e-9 - (strobe - AHEAD * 1e-9)

    def excursion(name):
        level = values[f"{name}_ref"]
        return 1e6 * max(values[f"{name}_max"] - level, level - values[f"{name}_min"])

    def charge(name):
        return 1e12 * (values[f"{name}_q"] - values[f"{name}_i0"] * window)

    return {
        "strobe_shift_mv": excursion("input") / 1000,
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
    header = corner_header(header, TRIM_TEMP, TRIM_VDD)
    logic = (folder / "logic.spice").resolve()
    pins, flops, cells = build(logic)
    print(f"kick: {cells} cells, {flops} flip-flops", file=sys.stderr)
    (folder / "settled.ic").unlink(missing_ok=True)
    log = simulate_finer(settle_deck(header, netlist, logic, pins), folder, "settle", SETTLE_STEP, STEP)
    settled = {name: values(log, name) for name in ("settle_trim4", "settle_done", "settle_drift")}
    if any(len(found) != 1 for found in settled.values()):
        raise SimulationError("the settling run did not print its state once")
    if settled["settle_trim4"][0] < 0.45 or settled["settle_done"][0] > 0.45:
        raise SimulationError("the search did not start in the settling run: trim4 low or done high")
    if settled["settle_drift"][0] > SETTLE_LIMIT:
        raise SimulationError(f"vreg still moves by {1e6 * settled['settle_drift'][0]:.4g} uV at the end of the settling run")
    voltages = node_voltages((folder / "settled.ic").read_text())
    levels, held = preset(voltages, flip_flops(logic.read_text()))
    (folder / "gates.ic").unlink(missing_ok=True)
    simulate(gates_deck(header, logic, pins, levels, held), folder, "gates")
    levels = with_gates(levels, held, node_voltages((folder / "gates.ic").read_text(), supply="vlogic"))
    deck = kick_deck(header, netlist, logic, pins, ic_lines(levels), voltages)
    log = simulate_finer(deck, folder, "kick", STEP, KICK_FINE_STEP)
    for name, value in figures(measures(log)).items():
        print(f"{name} = {value:.4g}")
    print(f"settle_drift_uv = {1e6 * settled['settle_drift'][0]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, NetlistError, KeyError, OSError, ValueError) as error:
        print(f"kick: {error}", file=sys.stderr)
        sys.exit(1)
