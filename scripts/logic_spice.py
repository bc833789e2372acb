#!/usr/bin/env python3
"""The trim logic as the kit's standard cells in transistors: Yosys maps rtl/tokar_trim.sv to
sg13g2 cells, and each cell is written with the kit's own SPICE netlist of it.

usage: logic_spice.py OUT.spice   (the synthesis runs in OUT's folder)
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "tokar_trim.sv"
TOP = "tokar_trim"
# without PDK_ROOT the paths below are missing, and the build stops on them
STDCELL = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
# Yosys maps by function and area, which every corner's Liberty gives alike
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS = STDCELL / "spice" / "sg13g2_stdcell.spice"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SUPPLY, GROUND = "vreg", "vss"

SCRIPT = """read_liberty -lib {liberty}
read_slang {rtl} --top {top}
synth -top {top} -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty {liberty}
write_json {json}
"""


class NetlistError(RuntimeError):
    pass


def kit_cells(text):
    """{cell: (pins, device lines)} of the kit's netlist; a line that is not read is an error.

    Every device must be an lv MOS of the kit with its junction areas and perimeters given,
    since ngspice takes a missing one as zero."""
    cells, current = {}, None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and current is None and len(words) > 2:
            current = words[1]
            cells[current] = (words[2:], [])
        elif keyword == ".ends" and current is not None:
            current = None
        elif keyword.startswith("x") and current is not None:
            cells[current][1].append(line)
        else:
            raise NetlistError(f"line {number} of the cell netlist is not read: {line}")
    if current is not None:
        raise NetlistError(f"cell {current} has no .ends")
    return cells


def check_devices(cell, lines):
    for line in lines:
        words = line.split()
        names = [word for word in words[1:] if "=" not in word]
        if len(names) != 5 or names[-1].lower() not in MODELS:
            raise NetlistError(f"{cell}: not an lv MOS of the kit: {line}")
        given = {word.split("=")[0].lower() for word in words if "=" in word}
        missing = [name for name in JUNCTIONS if name not in given]
        if missing:
            raise NetlistError(f"{cell}: {words[0]} without {', '.join(missing)}")


def synthesise(folder, rtl=RTL):
    """Yosys's mapped netlist of the RTL, as the top module of its JSON."""
    if not shutil.which("yosys"):
        raise NetlistError("yosys is not installed")
    for path in (rtl, LIBERTY):
        if not Path(path).is_file():
            raise NetlistError(f"no file {path}")
    folder = Path(folder)
    script = folder / "logic.ys"
    script.write_text(SCRIPT.format(liberty=LIBERTY, rtl=rtl, top=TOP, json=folder / "logic.json"))
    log = folder / "logic_yosys.log"
    with log.open("w") as log_file:
        done = subprocess.run(["yosys", "-q", "-l", str(log), str(script)], stdout=log_file, stderr=subprocess.STDOUT)
    if done.returncode:
        raise NetlistError(f"yosys exited with {done.returncode} (see {log})")
    modules = json.loads((folder / "logic.json").read_text())["modules"]
    if TOP not in modules:
        raise NetlistError(f"yosys wrote no module {TOP}")
    return modules[TOP]


def net_names(module):
    """A SPICE name for every bit: ports and public nets by name (bus bits as name and index)."""
    names, taken = {}, {SUPPLY: None, GROUND: None}

    def claim(bit, name):
        name = re.sub(r"[^A-Za-z0-9_]", "_", name).lower()
        if taken.get(name, bit) != bit:
            raise NetlistError(f"two nets would both be named {name}")
        taken[name] = bit
        names[bit] = name

    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to {bit}")
            if bit in names:
                raise NetlistError(f"port {name} shares its net with {names[bit]}")
            claim(bit, name if len(port["bits"]) == 1 else f"{name}{index}")
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                claim(bit, name if len(net["bits"]) == 1 else f"{name}{index}")
    return names


def spice(module, cells):
    """(netlist text, subcircuit pins) of the mapped module against the kit's cells."""
    names = net_names(module)
    pins = [names[bit] for port in module["ports"].values() for bit in port["bits"]] + [SUPPLY, GROUND]
    used, instances = {}, []
    for number, (name, cell) in enumerate(module["cells"].items(), 1):
        kind = cell["type"]
        if kind not in cells:
            raise NetlistError(f"the kit's netlist has no cell {kind} (instance {name})")
        kit_pins = cells[kind][0]
        connections = {pin.upper(): bits for pin, bits in cell["connections"].items()}
        extra = set(connections) - {pin.upper() for pin in kit_pins}
        if extra:
            raise NetlistError(f"{kind} has no pin {', '.join(sorted(extra))} in the kit's netlist")
        nets = []
        for pin in kit_pins:
            if pin.upper() == "VDD":
                nets.append(SUPPLY)
            elif pin.upper() == "VSS":
                nets.append(GROUND)
            elif pin.upper() not in connections:
                raise NetlistError(f"pin {pin} of {kind} (instance {name}) is not connected")
            else:
                bits = connections[pin.upper()]
                if len(bits) != 1 or not isinstance(bits[0], int):
                    raise NetlistError(f"pin {pin} of {kind} (instance {name}) is on {bits}")
                nets.append(names.get(bits[0], f"n{bits[0]}"))
        used[kind] = cells[kind]
        instances.append(f"x{number} {' '.join(nets)} {kind}")
    if not instances:
        raise NetlistError("the mapped logic has no cells")

    lines = [f"* {TOP} in sg13g2 standard cells, generated by scripts/logic_spice.py from rtl/tokar_trim.sv",
             f".subckt {TOP} {' '.join(pins)}", *instances, ".ends", ""]
    for kind, (kit_pins, devices) in sorted(used.items()):
        check_devices(kind, devices)
        lines += [f".subckt {kind} {' '.join(kit_pins)}", *devices, ".ends", ""]
    return "\n".join(lines), pins


def flip_flops(module):
    return sum(1 for cell in module["cells"].values() if re.match(r"sg13g2_(s?df|dl[hl])", cell["type"]))


def build(out):
    """Synthesise into out's folder and write the netlist to out; returns its pins and flip-flop count."""
    out = Path(out)
    if not CELLS.is_file():
        raise NetlistError(f"no cell netlist {CELLS}")
    module = synthesise(out.parent)
    text, pins = spice(module, kit_cells(CELLS.read_text()))
    out.write_text(text)
    return pins, flip_flops(module), len(module["cells"])


def main():
    if len(sys.argv) != 2:
        raise NetlistError("usage: logic_spice.py OUT.spice")
    pins, flops, count = build(sys.argv[1])
    print(f"{count} cells, {flops} flip-flops; pins {' '.join(pins)}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        sys.exit(1)
