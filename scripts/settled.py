#!/usr/bin/env python3
"""Run a small-signal deck (ac or noise) at the operating point that the circuit powers up into.

From a fixed starting guess, Newton and ngspice's own fall-backs find the whole chip's dc
operating point at the typical corner only; at the slow and fast corners they stop or land
in states of the bias cell and the Vbe/R source that a supply ramp never reaches. This
command runs the deck's own circuit through a 10 us supply ramp and 140 us of settling,
writes every node voltage at the end (wrnodev), and gives them to the deck as .nodeset
lines, so that Newton starts from the state that the start-up bench shows. Nodesets reach
node voltages only: ngspice still starts every VBIC at Vbe = Vcrit, and from there a
transistor that is off (a drawn dummy with c, b and e on vss) runs off thermally (NaN) and
Newton fails; so each bipolar that is off in the settled state is flagged off (alter), which
starts it at Vbe = 0 and leaves the equations as they are. At the slow corner (ss, 0 C) Newton's
first solve from the nodesets still turns to NaN and the op falls to a wrong state; a 1e14 ohm
shunt from every node to ground (rshunt, 10 fA per volt) makes it converge directly, so some
nodes there have almost no dc path; psrr at tt moves by less than 0.01 dB with it.

usage: settled.py benches/DECK.sp   (a command bench: SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, and SIGNOFF_<PARAMETER> for each parameter of the row's 'at')
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_run import NUMBER, SimulationError, bench_text, core_is_flat, includes, probe_names, simulate, simulate_ladder  # noqa: E402

RAMP = "vsup vdd0 0 pwl(0 0.05 10u {vdd})"
# kit bipolars, one vbic each
BIPOLAR = re.compile(r"(?i)npn13g2[lv]?(?:_5t)?")
# off below this, about 1e-13 a
OFF_VOLTS = 0.3
# 1e16 fails at slow
SHUNT = ".option rshunt=1e14\n"
SETTLE = ".option reltol=1e-4 method=gear\n.control\ntran 500n 150u uic\nwrnodev settled.ic\n.endc\n"


def node_voltages(text, supply="vreg"):
    """(node, volts) from the .ic lines that ngspice's wrnodev writes; any other line, or no
    line for the supply node, is an error."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(rf"\.ic\s+v\(([^()\s]+)\)\s*=\s*({NUMBER})", line)
        if not match:
            raise SimulationError(f"unread line in the node voltages: {line}")
        found.append((match[1], float(match[2])))
    if supply not in dict(found):
        raise SimulationError(f"the node voltages have no {supply}")
    return found


def nodesets(text):
    """.nodeset lines for every node that wrnodev wrote, less device-internal ones (with '#')."""
    return "".join(f".nodeset v({node})={volts:.9g}\n" for node, volts in node_voltages(text) if "#" not in node)


def cards(text):
    """The lines of a netlist with continuations joined and comments dropped, lower case."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def with_includes(text, seen=None):
    """The cards of a circuit and of the files it includes (the kit's .lib files are not read)."""
    seen = set() if seen is None else seen
    found = []
    for card in cards(text):
        match = re.fullmatch(r"""\.include\s+["']?([^"'\s]+)["']?""", card)
        if not match:
            found.append(card)
            continue
        path = Path(match[1])
        if path.suffix == ".lib" or path in seen:
            continue
        if not path.is_file():
            raise SimulationError(f"the circuit includes {path}, which is missing")
        seen.add(path)
        found += with_includes(path.read_text(), seen)
    return found


def bipolars(circuit):
    """(VBIC name, collector, base, emitter net) of each PDK bipolar, nets by their flat names."""
    cells, top, current = {}, [], None
    for card in with_includes(circuit):
        words = card.split()
        if words[0] == ".subckt":
            current = cells[words[1]] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            (current[1] if current else top).append(words)
    found = []

    def walk(instances, path, nets):
        for words in instances:
            names = [w for w in words[1:] if "=" not in w]
            cell, pins = names[-1], [nets.get(n, n if n in ("0", "gnd") or not path else f"{path}.{n}") for n in names[:-1]]
            inner = f"{path}.{words[0]}" if path else words[0]
            if BIPOLAR.fullmatch(cell):
                found.append((f"q.{inner}.q{re.sub('_5t$', '', cell)}", *pins[:3]))
            elif cell in cells:
                walk(cells[cell][1], inner, dict(zip(cells[cell][0], pins)))

    walk(top, "", {})
    return found


def off_flags(circuit, voltages):
    """alter lines that flag off each bipolar whose junctions are below OFF_VOLTS when settled."""
    volts = {node.lower(): value for node, value in voltages}
    lines = []
    for name, collector, base, emitter in bipolars(circuit):
        vc, vb, ve = (volts.get(net, 0.0) for net in (collector, base, emitter))
        if abs(vb - ve) < OFF_VOLTS and abs(vb - vc) < OFF_VOLTS:
            lines.append(f"alter @{name}[off]=1\n")
    return "".join(lines)


def set_parameters(deck_text, environment):
    """The deck's .param defaults, with the run's values (SIGNOFF_<NAME>) where it gives them."""
    def value(match):
        given = environment.get(f"SIGNOFF_{match[1].upper()}")
        return f"{match[1]}={given}" if given is not None else match[0]
    return re.sub(r"(?im)^\.param\s.*$", lambda line: re.sub(r"(\w+)=(\S+)", value, line[0]), deck_text)


def parts(deck_text, netlist):
    """The deck's circuit (title and cell include dropped, bench files by full path) and its control block."""
    lines = deck_text.splitlines()
    if len(lines) < 2:
        raise SimulationError("the deck is empty")
    body = "\n".join(lines[1:])
    if not re.search(r"(?im)^\.include\s+tokar_cells\.spice\s*$", body):
        raise SimulationError("the deck does not include tokar_cells.spice")
    body = re.sub(r"(?im)^\.include\s+tokar_cells\.spice\s*$", includes(netlist).rstrip("\n"), body)
    body = re.sub(r"(?im)^\.include\s+(\w+\.spice)\s*$", lambda m: bench_text(m[1]).rstrip("\n"), body)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    body = probe_names(body, core_is_flat(netlist))
    control = re.search(r"(?ims)^\.control\s*$.*?^\.endc\s*$", body)
    if not control:
        raise SimulationError("the deck has no control block")
    circuit = body[:control.start()] + body[control.end():]
    if len(re.findall(r"(?im)^vsup\s", circuit)) != 1:
        raise SimulationError("the deck has no single supply source vsup")
    return circuit, control[0]


def figures(log):
    """Every 'name = number' line that the deck printed."""
    lines = [line.strip() for line in log.splitlines() if re.fullmatch(rf"\s*\w+\s*=\s*{NUMBER}\s*", line)]
    if not lines:
        raise SimulationError("the deck printed no figure")
    return lines


def settle(start, folder, run=simulate):
    """The start-up run to the settled state. One that stalls on the npn13G2's NaN goes again
    with its time points moved: the loop bench's settle at tt stopped at 38.5 us as the flag
    set, with every node inside the rails, and ran through at 375 ns under gear and under the
    trapezoidal rule."""
    simulate_ladder([("settle", lambda: f"{start}{SETTLE}.end\n", ""),
                     ("settle_second", lambda: f"{start}{SETTLE.replace('tran 500n', 'tran 375n')}.end\n",
                      "at three quarters of the step"),
                     ("settle_method", lambda: f"{start}{SETTLE.replace('method=gear', 'method=trap')}.end\n",
                      "under the trapezoidal rule")], folder, run=run)


def main():
    deck = Path(sys.argv[1]) if len(sys.argv) == 2 else None
    if deck is None or not deck.is_file():
        raise SimulationError("usage: settled.py benches/DECK.sp")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    circuit, control = parts(set_parameters(deck.read_text(), os.environ), netlist)

    ramped = re.sub(r"(?im)^vsup\s.*$", RAMP, circuit)
    (folder / "settled.ic").unlink(missing_ok=True)
    settle(f"* {deck.stem}, start-up to the settled state\n{header}{ramped}\n", folder)
    settled = folder / "settled.ic"
    if not settled.is_file():
        raise SimulationError("the start-up run wrote no node voltages")
    voltages = settled.read_text()
    (folder / "settled.nodeset").write_text(nodesets(voltages))
    # flags before any analysis
    control = re.sub(r"(?i)^\.control\s*\n", lambda m: m[0] + off_flags(circuit, node_voltages(voltages)), control, count=1)

    log = simulate(f"* {deck.stem}\n{header}{circuit}\n{SHUNT}.include settled.nodeset\n{control}\n.end\n", folder, deck.stem)
    for line in figures(log):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f"settled: {error}", file=sys.stderr)
        sys.exit(1)
