#!/usr/bin/env python3
"""Write doc/datasheet.md from a sign-off run, the drawn core's run, the model bench and the yield result.

usage: datasheet.py [RUN] [--core-run DIR] [--yield FILE] [--commit HASH] [--out doc/datasheet.md]

RUN is the run folder of the whole circuit (default build/signoff/tokar); its clone is the
folder three levels up, from which the commit, the limits, the cells and the logic are read.
"""

import argparse
import csv
import json
import math
import os
import re
import statistics
import struct
import subprocess
import sys
import tomllib
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
BLOCKS = {"tokar_core": "core", "tokar_ptat": "bias cell", "tokar_comparator": "comparator", "tokar_bod": "brown-out flag"}
MODEL_FIGURES = ("agreement_mv", "error_mv", "untrimmed_mv", "code", "vn_uv")
YIELD_KEYS = ("parts", "seed", "commit", "yield_15_pct", "yield_10_pct",
              "model_untrimmed_mean_mv", "model_untrimmed_sigma_mv", "model_trimmed_mean_mv", "model_trimmed_sigma_mv",
              "drift_untrimmed_mean_mv", "drift_untrimmed_sigma_mv", "drift_trimmed_mean_mv", "drift_trimmed_sigma_mv")

# electrical characteristics: rows of the limits, with the stretch row that shares a figure
CHARACTERISTICS = (
    ("function", (), "Output error after self-trim, whole circuit",
     "start-up, trim through the logic at 50 uA, then 0 and 100 uA, corner supply and temperature"),
    ("accuracy", (), "Output error after trim, |vreg - 0.900 V|",
     "trimmed at 27 C, 1.3 V, 50 uA, held at 0 to 70 C, 1.2 to 1.45 V, 0 to 100 uA, 10 mismatch samples a corner"),
    ("untrimmed", (), "Output error at code 16, |vreg - 0.900 V|", "as above, code 16 held"),
    ("load_regulation", (), "Load regulation", "0 to 100 uA, corner supply and temperature"),
    ("current_limit", (), "Current limit", "output 50 mV below its value at no load"),
    ("current_limit_short", (), "Short-circuit current", "vreg shorted to vss through 1 ohm"),
    ("psrr", (), "Supply rejection, lowest from DC to 10 kHz", ""),
    ("noise", ("noise_low",), "Output noise, 100 Hz to 8 kHz", "from .noise"),
    ("quiescent", (), "Quiescent current", "comparator idle"),
    ("phase_margin", (), "Phase margin of the regulation loop", "100 pF on vreg"),
    ("startup", (), "Start-up time", "from the end of the supply ramp to within 1% of the final output"),
    ("trim_span", (), "Trim span, code 31 less code 0", ""),
    ("trim_step_min", (), "Trim step, smallest", ""),
    ("trim_step_max", (), "Trim step, largest", ""),
    ("comparator_offset", (), "Comparator offset", "comparator alone on a 0.9 V rail"),
    ("bod_fall", (), "Brown-out falling threshold, vdd at which cell_ok falls",
     "bias cell and flag, vreg held at 0.897 V and 0.903 V, slow ramps, 10 mismatch samples a corner"),
    ("bod_hysteresis", (), "Brown-out hysteresis, rising less falling threshold", "as above"),
    ("bod_hysteresis_typ", (), "Brown-out hysteresis, nominal part", "as above without mismatch"),
    ("bod_current", (), "Brown-out flag current from vdd", "vdd at 1.45 V, the sense mirror's small unit included"),
    ("bod_response", (), "Brown-out flag response",
     "fall of cell_ok after a step of vdd from 1.30 V to 1.20 V at 100 uA, and its rise after the step back"),
    ("bod_steady", (), "Toggles of cell_ok near its thresholds",
     "vdd 5 mV above the falling and 5 mV below the rising threshold, 0 to 100 uA load steps in 100 ns, "
     "comparator strobes at 1 MHz"),
    ("bod_failsafe", (), "Highest cell_ok where it must read 0",
     "code_valid low, the ramp below 1.23 V, 20 us into an overload at 1.30 V, the slow fall below 1.19 V at 100 uA"),
    ("model_agreement", (), "Model against transistors, output over temperature", "largest difference, 0 to 70 C"),
    ("bod_model", (), "Model against transistors, brown-out thresholds",
     "largest difference in either threshold, vreg at 0.897 V and 0.903 V"),
)

# figures of the flag's own section
FLAG_FIGURES = (
    ("bod_fall", "Falling threshold"),
    ("bod_hysteresis", "Hysteresis"),
    ("bod_response", "Response, fall or rise"),
    ("bod_current", "Current from vdd"),
)
FLAG_ROWS = ("bod_fall", "bod_hysteresis", "bod_hysteresis_typ", "bod_current", "bod_response", "bod_steady",
             "bod_failsafe", "bod_model")
# a worst over unlike cases, whose least and mean say nothing
WORST_ONLY = {"bod_failsafe"}
# the threshold's limits lie 40 mV apart, so it is given to the millivolt
DECIMALS = {"bod_fall": 3}
# divider units of 61 kohm rhigh
DIVIDER = dict(ra=11, rb=27.5, rh=2.5)

TOKAR_PINS = (
    ("vdd", "supply", "1.2 V to 1.45 V from the cell, 20 ohm source"),
    ("vss", "ground", ""),
    ("vreg", "output", "0.900 V, 0 to 100 uA, 100 pF on chip belonging to the load"),
    ("trim0..trim4", "input", "trim code at vreg level, trim4 the most significant, code 0 gives the lowest output"),
    ("cmp_clk", "input", "comparator strobe at vreg level, compares while high"),
    ("cmp_out", "output", "1 when vreg is above vref_test, held until the next strobe"),
    ("vref_test", "input", "tester reference during trim"),
    ("code_valid", "input", "at vreg level, high once the code is valid: fuses loaded, or done of the trim logic at test"),
    ("cell_ok", "output", "at vreg level, 1 while vdd is above the brown-out threshold, the regulator regulates "
                          "and code_valid is high"),
)
LOGIC_PINS = (
    ("clk", "input", "tester clock at vreg level, 1 MHz at most"),
    ("rst_n", "input", "asynchronous reset, active low"),
    ("start", "input", "a rising edge after reset starts the search"),
    ("cmp_out", "input", "from the comparator's cmp_out"),
    ("trim[4:0]", "output", "the code, to trim4..trim0 of tokar"),
    ("cmp_clk", "output", "comparator strobe, to cmp_clk of tokar"),
    ("done", "output", "high once the code is found, and the code is held"),
)

PLOTS = (
    ("temperature.png", "Output against temperature from 0 to 70 C at 1.3 V and 50 uA, on the code that the trim finds "
                        "at 27 C. Where the trim finds a code other than the untrimmed code 16, code 16 is drawn too."),
    ("trim_codes.png", "Output at each static trim code at 27 C, 1.3 V and 50 uA."),
    ("supply_rejection.png", "Supply rejection and output impedance against frequency at 1.2 V, with no load and with 100 uA."),
    ("noise.png", "Output noise density from .noise over 100 Hz to 8 kHz, with the integrated noise."),
    ("load.png", "Output against load current, ramped through the current limit."),
    ("brown_out.png", "cell_ok against vdd on the threshold bench's slow falling and rising ramps at 27 C, vreg held at "
                      "0.900 V, with the two thresholds marked. The bias cell and the flag run alone, as in the bench."),
)

# the kit's fixed npn13G2 cell with the 0.8 um gap at which the core's rows place it, um
NPN_PITCH = (6.7 + 0.8, 7.1 + 0.8)
# placement density assumed for the trim logic until its flow reports an area
LOGIC_DENSITY = 0.6
STDCELL_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class DatasheetError(RuntimeError):
    pass


# run and clone

def run_commit(clone):
    done = subprocess.run(["git", "-C", str(clone), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        raise DatasheetError(f"no commit for the run's clone {clone} (give --commit)")
    return done.stdout.strip()


def limits(clone, config="signoff/tokar.toml", seen=()):
    """Corners and rows (by name) of a configuration and the files that it includes."""
    path = Path(clone) / config
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    data = tomllib.loads(path.read_text())
    corners, rows = [], {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = limits(clone, name, seen + (path,))
        corners += more_corners
        rows |= more_rows
    rows |= {row["name"]: row for row in data.get("spec", [])}
    return corners + data.get("corner", []), rows


def corner(corners, name):
    found = [one for one in corners if one.get("name") == name]
    if len(found) != 1:
        raise DatasheetError(f"the limits define {len(found)} corners named {name}")
    return found[0]


def typical_folder(run):
    """A run folder at the typical corner, without mismatch, that holds header.spice and cells.spice."""
    for header in sorted(Path(run).glob("spec/*/tt*/header.spice")):
        folder = header.parent
        text = header.read_text()
        if "sample" not in folder.name and "_mismatch" not in text and (folder / "cells.spice").is_file():
            return folder
    raise DatasheetError(f"no typical-corner run folder with header.spice and cells.spice in {run}/spec")


def cell_kinds(text):
    """Each cell of a run's cells.spice, by the comment above its netlist: extracted or schematic."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}
    kinds = {}
    for match in re.finditer(r"(?m)^\*\s+(\w+)(,\s*extracted\b.*)?\s*$", text):
        if match[1].lower() in defined:
            # project extraction: two lines
            extracted = match[2] or kinds.get(match[1]) == "extracted"
            kinds[match[1]] = "extracted" if extracted else "schematic"
    if not kinds:
        raise DatasheetError("the run's cells.spice names no cell")
    return kinds


def kinds_sentence(kinds):
    extracted = [name for name, kind in kinds.items() if kind == "extracted"]
    schematic = [name for name, kind in kinds.items() if kind == "schematic"]
    parts = []
    if extracted:
        parts.append(f"{join(extracted)} {'is' if len(extracted) == 1 else 'are'} simulated as extracted from the layout")
    if schematic:
        parts.append(f"{join(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    return ", ".join(parts) + "."


def join(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# values of the run

def read_values(path):
    """The rows of a run's values.csv; any line that does not read fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values at {path}")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path}: the first line is not {','.join(COLUMNS)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}, line {number}: {','.join(line)}")
        row, where, value, unit, netlist = line
        if not re.fullmatch(NUMBER, value.strip()) or not math.isfinite(float(value)):
            raise DatasheetError(f"{path}, line {number}: the value {value!r} is not a number")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}, line {number}: unknown netlist {netlist!r}")
        values.append(dict(row=row, where=parse_where(where), value=float(value), unit=unit, netlist=netlist))
    return values


def parse_where(where):
    """Corner, mismatch sample, conditions (name, value) and any statistic of a values.csv 'where'."""
    head, _, statistic = where.partition(",")
    words = head.split()
    if not words:
        raise DatasheetError(f"no corner in {where!r}")
    sample, conditions = None, []
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample":
            if sample is not None or not rest or not rest[0].isdigit():
                raise DatasheetError(f"unread sample in {where!r}")
            sample = int(rest.pop(0))
            continue
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise DatasheetError(f"unread condition {word!r} in {where!r}")
        conditions.append((name, value))
    return dict(corner=words[0], sample=sample, conditions=tuple(sorted(conditions)), statistic=statistic.strip())


def summarise(values, row, corners):
    """For each set of conditions of a row: least and greatest over every corner and sample, and
    the typical value, the mean of every tt value. A bench may print a row's figure several times
    a run, and each of those values counts like a sample's."""
    found = [value for value in values if value["row"] == row]
    if not found:
        raise DatasheetError(f"the run has no value of row {row}")
    groups = {}
    for value in found:
        if value["where"]["corner"] not in corners:
            raise DatasheetError(f"row {row} has a value at an unknown corner {value['where']['corner']}")
        groups.setdefault(value["where"]["conditions"], []).append(value)
    summaries = []
    for conditions, group in groups.items():
        typical = [value["value"] for value in group if value["where"]["corner"] == "tt"]
        if not typical:
            raise DatasheetError(f"row {row} has no typical value at {conditions}")
        numbers = [value["value"] for value in group]
        runs = {}
        for value in group:
            if value["where"]["corner"] == "tt":
                runs[value["where"]["sample"]] = runs.get(value["where"]["sample"], 0) + 1
        summaries.append(dict(
            conditions=conditions, least=min(numbers), typical=statistics.fmean(typical), greatest=max(numbers),
            corners=sorted({value["where"]["corner"] for value in group}, key=corners.index),
            samples=len([sample for sample in runs if sample is not None]), per_run=max(runs.values()),
            statistic=group[0]["where"]["statistic"], unit=group[0]["unit"],
            netlists={value["netlist"] for value in group}))
    return summaries


def source(bench, netlists, kinds):
    """Where a row's figure comes from: the model, the schematic or the extracted layout."""
    if bench == "model":
        return "model"
    if len(netlists) != 1:
        raise DatasheetError(f"bench {bench} has values on netlists {sorted(netlists)}")
    netlist = next(iter(netlists))
    extracted = [name for name, kind in kinds.items() if kind == "extracted"]
    schematic = [name for name, kind in kinds.items() if kind == "schematic"]
    if netlist == "schematic" and not schematic:
        raise DatasheetError(f"bench {bench} is marked schematic, but its cells are all extracted")
    if netlist != "schematic" and schematic:
        raise DatasheetError(f"bench {bench} is marked {netlist}, but {join(schematic)} ran from the schematic")
    if not extracted:
        return "schematic"
    if not schematic:
        return "extracted layout"
    return "extracted " + join(BLOCKS.get(name, name) for name in extracted)


def bench_kinds(run, bench):
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if (path / "cells.spice").is_file())
    if not folders:
        raise DatasheetError(f"the run has no folder of bench {bench} with its cells.spice")
    return cell_kinds(folders[0].joinpath("cells.spice").read_text())


def statuses(path):
    """Each row's status in the run's table.md, by the row's words."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table at {path}")
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"unread line in {path}: {line}")
        found[cells[0]] = cells[7]
    return found


def model_figures(run, corners):
    """The model bench's printed figures at each corner (spec/model/CORNER/command.log)."""
    figures = {}
    for name in corners:
        logs = sorted(path for path in (Path(run) / "spec" / "model").glob(f"{name}*/command.log")
                      if path.parent.name == name or path.parent.name.startswith(f"{name}_"))
        if len(logs) != 1:
            raise DatasheetError(f"the run has {len(logs)} model bench logs at {name} (spec/model/{name}/command.log); "
                                 "the model bench must run before the datasheet is written")
        text = logs[0].read_text()
        found = {}
        for figure in MODEL_FIGURES:
            numbers = re.findall(rf"(?m)^\s*{figure}\s*=\s*(\S+)\s*$", text)
            if len(numbers) != 1 or not re.fullmatch(NUMBER, numbers[0]):
                raise DatasheetError(f"{logs[0]}: {figure} is printed {len(numbers)} times or is not a number")
            found[figure] = float(numbers[0])
        figures[name] = found
    return figures


def yield_result(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no yield result at {path} (make yield)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    missing = [key for key in YIELD_KEYS if key not in data]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    for key in YIELD_KEYS:
        if key != "commit" and not isinstance(data[key], (int, float)):
            raise DatasheetError(f"{path}: {key} is not a number")
    return data


def core_result(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report of the drawn core at {path}")
    report = json.loads(path.read_text())
    figures = report.get("figures", {})
    for key in ("tokar_core.area_um2", "tokar_core.wiring_fF"):
        if not isinstance(figures.get(key), (int, float)):
            raise DatasheetError(f"{path} has no figure {key}")
    checks = {name: report.get("checks", {}).get(name, {}).get("status") for name in ("drc", "lvs", "pex")}
    return figures["tokar_core.area_um2"], figures["tokar_core.wiring_fF"], checks, report.get("verdict")


# device areas

def si(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        raise DatasheetError(f"unread value {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def subcircuits(text):
    """Each .subckt of a netlist as its instance lines (continuations joined, comments dropped)."""
    cells, current = {}, None
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells[words[1].lower()] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.append(words)
    return cells


def device_area(cells, name, seen=()):
    """Devices of a cell: MIM area and other device area (MOS gate and diffusions, resistor body) in um2, and npn13G2 units."""
    if name in seen or name not in cells:
        raise DatasheetError(f"no netlist of cell {name}")
    found = dict(mim=0.0, other=0.0, npn=0)
    for words in cells[name]:
        if not words[0].lower().startswith("x"):
            raise DatasheetError(f"{name}: {words[0]} is no kit device or cell instance")
        parameters = {key.lower(): value for key, _, value in (word.partition("=") for word in words[1:] if "=" in word)}
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        if model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
            found["other"] += 1e12 * (si(parameters["w"]) * si(parameters["l"]) + si(parameters["as"]) + si(parameters["ad"]))
        elif model in ("rppd", "rhigh"):
            found["other"] += 1e12 * si(parameters["w"]) * si(parameters["l"])
        elif model == "cap_cmim":
            found["mim"] += 1e12 * si(parameters["w"]) * si(parameters["l"])
        elif model == "npn13g2":
            if si(parameters.get("nx", "1")) != 1:
                raise DatasheetError(f"{name}: {words[0]} has Nx other than 1, for which the kit has no fixed cell")
            found["npn"] += 1
        elif model in cells:
            for key, value in device_area(cells, model, seen + (name,)).items():
                found[key] += value
        else:
            raise DatasheetError(f"{name}: {words[0]} is a {model}, whose area is not known")
    return found


def logic_area(clone):
    """Standard-cell area of the trim logic from Yosys with the kit's typical library, um2."""
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set, so the kit's standard-cell library is not found")
    library = Path(os.environ["PDK_ROOT"]) / STDCELL_LIB
    source = Path(clone) / "rtl" / "tokar_trim.sv"
    if not library.is_file() or not source.is_file():
        raise DatasheetError(f"no {library if not library.is_file() else source} for the logic's area")
    script = (f"read_slang {source}; synth -flatten -top tokar_trim; dfflibmap -liberty {library}; "
              f"abc -liberty {library}; opt_clean; stat -liberty {library}")
    done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    if done.returncode:
        raise DatasheetError(f"yosys failed on {source}: {(done.stderr or done.stdout).strip()[-300:]}")
    match = re.findall(rf"Chip area for module '\\?tokar_trim':\s*({NUMBER})", done.stdout)
    if not match:
        raise DatasheetError("yosys printed no chip area for tokar_trim")
    return float(match[-1])


def areas(clone, core_area):
    """Device counts of the core and of the blocks not drawn yet, the core's ratio of layout to
    device area, and each block's estimate in um2."""
    text = "\n".join(path.read_text() for path in sorted((Path(clone) / "cells").glob("*.spice")))
    cells = subcircuits(text)
    pitch = NPN_PITCH[0] * NPN_PITCH[1]
    devices = {name: device_area(cells, name) for name in BLOCKS}
    core = devices["tokar_core"]
    # the core's MIM capacitors lie over its other devices, so the ratio leaves them out
    ratio = (core_area - core["npn"] * pitch) / core["other"]
    if ratio <= 1:
        raise DatasheetError(f"the drawn core ({core_area:.0f} um2) is smaller than its devices")
    estimates = {name: ratio * found["other"] + found["npn"] * pitch + found["mim"]
                 for name, found in devices.items() if name != "tokar_core"}
    return ratio, devices, estimates


# trim conditions from the benches

def trim_conditions(clone):
    stage = (Path(clone) / "benches" / "load_stage.spice").read_text()
    vref = re.search(rf"(?im)^vtst\s+\S+\s+0\s+({NUMBER})\s*$", stage)
    resistance = re.search(r"(?im)^rtst\s+\S+\s+vref\s+(\S+)\s*$", stage)
    logic = (Path(clone) / "rtl" / "tokar_trim.sv").read_text()
    settle = re.search(r"parameter\s+int\s+SETTLE\s*=\s*(\d+)", logic)
    if not (vref and resistance and settle):
        raise DatasheetError("the tester reference or the logic's settling count is not where the benches and RTL keep it")
    return float(vref[1]), si(resistance[1]), int(settle[1])


def check_pins(clone):
    tokar = re.search(r"(?im)^\.subckt\s+tokar\s+(.*)$", (Path(clone) / "cells" / "tokar.spice").read_text())
    logic = re.search(r"module\s+tokar_trim\b.*?\((.*?)\);", (Path(clone) / "rtl" / "tokar_trim.sv").read_text(), re.S)
    if not tokar or not logic:
        raise DatasheetError("no port list of tokar or tokar_trim")
    ports = set(tokar[1].split())
    listed = set()
    for pin, _, _ in TOKAR_PINS:
        names = [f"trim{bit}" for bit in range(5)] if pin == "trim0..trim4" else [pin]
        if not set(names) <= ports:
            raise DatasheetError(f"tokar has no pin {pin}")
        listed |= set(names)
    if ports - listed:
        raise DatasheetError(f"the pin table lacks {', '.join(sorted(ports - listed))} of tokar")
    logic_ports = set(re.findall(r"(\w+)\s*(?:,|$)", logic[1].strip()))
    for pin, _, _ in LOGIC_PINS:
        if pin.split("[")[0] not in logic_ports:
            raise DatasheetError(f"tokar_trim has no port {pin}")


def png_source(path):
    """The Source text of a PNG written by plots.py."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path} is not a PNG")
    offset = 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt" and body.startswith(b"Source\0"):
            return body[7:].decode("latin-1")
        if kind == b"zTXt" and body.startswith(b"Source\0"):
            return zlib.decompress(body[8:]).decode("latin-1")
        offset += 12 + length
    return None


# text

def number(value, decimals=None):
    if decimals is not None:
        return f"{value:.{decimals}f}"
    size = abs(value)
    if size >= 100:
        return f"{value:,.0f}"
    if size >= 10:
        return f"{value:.1f}"
    if size >= 1:
        return f"{value:.2f}"
    return f"{value:#.3g}" if value else "0"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    text = f"{low:g} to {high:g}" if low is not None and high is not None else f"at least {low:g}" if low is not None else f"at most {high:g}"
    return text + " (stretch)" * bool(row.get("stretch"))


UNITS = {"temp": ("C", 1), "vdd": ("V", 1), "iload": ("uA", 1e6), "tramp": ("us", 1e6)}


def condition_text(conditions):
    words = []
    for name in ("temp", "vdd", "iload", "tramp"):
        for key, value in conditions:
            if key == name:
                unit, scale = UNITS[name]
                amount = si(value) * scale
                if name == "iload":
                    words.append("no load" if amount == 0 else f"{amount:g} uA")
                elif name == "tramp":
                    words.append(f"{amount:g} us supply ramp" if amount < 1000 else f"{amount / 1000:g} ms supply ramp")
                else:
                    words.append(f"{amount:g} {unit}")
    words += [f"{key} {value}" for key, value in conditions if key not in UNITS]
    return ", ".join(words)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def characteristics(run, values, rows, corners, status, commit, open_rows=()):
    lines = []
    for name, stretch_rows, parameter, conditions in CHARACTERISTICS:
        if name not in rows:
            raise DatasheetError(f"the limits have no row {name}")
        row = rows[name]
        bench = row["figure"].split(".")[0]
        limit = ", ".join([limit_text(row)] + [limit_text(rows[other]) for other in stretch_rows])
        state = ", ".join(status_of(status, rows[key]) for key in (name, *stretch_rows))
        if name in open_rows:
            lines.append([parameter, conditions, "", "", "", row.get("unit", ""), limit, f"{state}, pending",
                          f"some runs gave no figure, run {commit}"])
            continue
        for summary in summarise(values, name, corners):
            kind = source(bench, summary["netlists"], {} if bench == "model" else bench_kinds(run, bench))
            words = [text for text in (conditions, condition_text(summary["conditions"])) if text]
            each = f", {summary['per_run']} values each" if summary["per_run"] > 1 else ""
            worst = name in WORST_ONLY
            if worst:
                words.append(f"greatest of {summary['per_run']} values a run")
            elif summary["samples"]:
                words.append(f"typical is the mean of {summary['samples']} tt samples{each}")
            elif summary["per_run"] > 1:
                words.append(f"typical is the mean of the {summary['per_run']} tt values")
            if summary["statistic"]:
                words.append(summary["statistic"])
            if summary["corners"] != corners:
                words.append(f"at {join(summary['corners'])} alone")
            single = summary["least"] == summary["greatest"] and len(summary["corners"]) == 1
            places = DECIMALS.get(name)
            lines.append([parameter, ", ".join(words), "" if single or worst else number(summary["least"], places),
                          "" if worst else number(summary["typical"], places),
                          "" if single else number(summary["greatest"], places),
                          summary["unit"], limit, state,
                          f"{kind}, run {commit}"])
    return table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Specification", "Status", "Source"], lines)


def pending_rows(clone):
    """The spec rows that the clone's pending list holds open."""
    path = Path(clone) / "signoff" / "pending"
    if not path.is_file():
        raise DatasheetError(f"no pending list at {path}")
    return {match[1] for match in re.finditer(r"(?m)^\S+:spec:(\w+)\s", path.read_text())}


def unmeasured(rows, status, pending):
    """The pending rows that the run's table gives as not measured."""
    return {name for name in pending if name in rows and status_of(status, rows[name]) == "not measured"}


def flag_rows_present(values, commit, open_rows=()):
    present = {value["row"] for value in values}
    missing = [row for row in FLAG_ROWS if row not in present]
    if len(missing) == len(FLAG_ROWS):
        raise DatasheetError(f"sign-off run {commit} has no brown-out flag figures (rows {', '.join(FLAG_ROWS)}); "
                             "the datasheet needs a run made since the flag")
    missing = [row for row in missing if row not in open_rows]
    if missing:
        raise DatasheetError(f"sign-off run {commit} has no value of the flag's rows {', '.join(missing)}")


def flag_figure(values, row, corners):
    """Least and greatest of a row over all its conditions, and its typical value at 27 C."""
    summaries = summarise(values, row, corners)
    typical = summaries
    if len(summaries) > 1:
        typical = [summary for summary in summaries
                   if any(key == "temp" and si(value) == 27 for key, value in summary["conditions"])]
        if len(typical) != 1:
            raise DatasheetError(f"row {row} has {len(typical)} sets of conditions at 27 C")
    return dict(least=min(summary["least"] for summary in summaries), typical=typical[0]["typical"],
                greatest=max(summary["greatest"] for summary in summaries), unit=typical[0]["unit"],
                netlists=set().union(*(summary["netlists"] for summary in summaries)))


def flag_section(run, values, rows, corners, commit):
    lines = []
    for name, quantity in FLAG_FIGURES:
        if name not in rows:
            raise DatasheetError(f"the limits have no row {name}")
        bench = rows[name]["figure"].split(".")[0]
        figure = flag_figure(values, name, corners)
        kind = source(bench, figure["netlists"], bench_kinds(run, bench))
        places = DECIMALS.get(name)
        lines.append([quantity, number(figure["least"], places), number(figure["typical"], places),
                      number(figure["greatest"], places),
                      figure["unit"], limit_text(rows[name]), f"{kind}, run {commit}"])
    ra, rb, rh = DIVIDER["ra"], DIVIDER["rb"], DIVIDER["rh"]
    fall, rise = 0.9 * (ra + rb + rh) / (rb + rh), 0.9 * (ra + rb) / rb
    states = [
        ("Normal operation", "1", "vdd is above the threshold, vreg regulates and code_valid is high"),
        ("Start-up", "0 until vreg regulates on a valid code",
         "the filter capacitor to vdd holds cell_ok at 0 through the supply ramp, and Mx holds it low while vreg comes up"),
        ("Before the code is valid", "0", "code_valid low holds cell_ok at 0, and Mh stays on"),
        ("Trim search", "0", "code_valid is the trim logic's done, which is low until the code is found"),
        ("vdd below the falling threshold", "0 until vdd is above the rising threshold", "the comparator"),
        ("Dropout, vdd below the regulator's range", "0", "Ibias collapses, and iok falls below the flag's 50 nA sink"),
        ("Overload, load beyond the current limit", "0 within 20 us",
         "the mirror gives all its current to the load, so Ibias collapses and iok falls below the sink"),
    ]
    return f"""
## Brown-out flag

The brown-out flag (tokar_bod) tells the chip whether it can rely on vreg. Its output cell_ok is at vreg level. It is 1 while vdd is above the falling threshold, the regulator regulates and code_valid is high. It falls to 0 as soon as any of the three fails, and rises again only once all three hold and vdd has come back above the rising threshold.

A divider of rhigh units of 61 kohm runs from vdd, with Ra of {ra:g} units above the tap, Rb of {rb:g} units below it and Rh of {rh:g} units at the foot. A comparator with an hv nmos pair on vdd sets the tap against vreg. While cell_ok is 0, the switch Mh shorts Rh and lowers the tap, which gives the hysteresis. Both thresholds therefore follow vreg.

```
Vfall = vreg (Ra + Rb + Rh) / (Rb + Rh) = vreg {ra + rb + rh:g} / {rb + rh:g}
Vrise = vreg (Ra + Rb) / Rb = vreg {ra + rb:g} / {rb:g}
```

At 0.900 V these give {fall:.3f} V and {rise:.3f} V, a hysteresis of {1000 * (rise - fall):.0f} mV. The regulator counts as regulating while a tenth of Ibias, from the small unit of the core's sense mirror into iok, exceeds the flag's 50 nA sink. The flag takes its bias from ibod, 0.25 uA from the bias cell. Three transistors in series, driven by the comparator, by iok and by code_valid, set the flag only while all three conditions hold. Behind them a filter node swings between 0 V and vdd at some 25 nA either way into 0.29 pF, and an inverter that trips near half of vdd drives the stage to vreg level, so a turn of the comparator shorter than 4 us, from the ringing of a load step or the dip of a strobe, does not reach cell_ok.

{table(["State", "cell_ok", "Cause"], states)}
The figures below come from sign-off run {commit}. Min and max cover every corner, temperature, mismatch sample and value of vreg that the row's bench runs, and typical is the mean at tt and 27 C. The rising threshold is the falling threshold plus the hysteresis. The electrical characteristics give each row at each temperature, and the plot of cell_ok against vdd under Plots shows both ramps.

{table(["Quantity", "Min", "Typ", "Max", "Unit", "Specification", "Source"], lines)}"""


def status_of(status, row):
    key = row.get("about") or row["name"]
    if key not in status:
        raise DatasheetError(f"the run's table has no row {row['name']}")
    return status[key]


def write(args):
    run = Path(args.run).resolve()
    clone = run.parents[2]
    commit = args.commit or run_commit(clone)
    corner_list, rows = limits(clone)
    corners = [one["name"] for one in corner_list]
    if "tt" not in corners:
        raise DatasheetError("the limits have no tt corner")

    values = read_values(run / "spec" / "values.csv")
    status = statuses(run / "spec" / "table.md")
    open_rows = unmeasured(rows, status, pending_rows(clone))
    flag_rows_present(values, commit, open_rows)
    model = model_figures(run, corners)
    spread = yield_result(args.yield_file)
    core_area, wiring, core_checks, core_verdict = core_result(args.core_run)
    vref, vref_ohm, settle = trim_conditions(clone)
    check_pins(clone)
    electrical = characteristics(run, values, rows, corners, status, commit, open_rows)
    ratio, devices, estimates = areas(clone, core_area)
    logic = logic_area(clone)
    kinds = cell_kinds(typical_folder(run).joinpath("cells.spice").read_text())

    out = Path(args.out).resolve()
    plots = out.parent / "plots"
    for name, _ in PLOTS:
        made = png_source(plots / name) if (plots / name).is_file() else None
        if made != f"sign-off run {commit}":
            raise DatasheetError(f"{plots / name} is {'missing' if made is None else 'from ' + made}; run make plots for run {commit}")
    layout = out.parent / "tokar_core.png"
    if not layout.is_file():
        raise DatasheetError(f"no layout picture {layout} (make layout)")

    page = [f"<!-- generated by scripts/datasheet.py from sign-off run {commit}; do not edit by hand -->\n"]
    page.append(intro(commit, kinds))
    page.append(pins())
    page.append(operating(corner_list))
    page.append(electrical_section(electrical, corner_list, kinds))
    page.append(flag_section(run, values, rows, corners, commit))
    page.append(procedure(vref, vref_ohm, settle))
    page.append(spread_section(values, corners, model, spread, commit))
    page.append(area_section(core_area, wiring, core_checks, core_verdict, ratio, devices, estimates, logic, args.core_run))
    page.append(plot_section(commit, kinds))
    out.write_text("\n".join(page))
    print(f"datasheet: {out} from run {commit}")


def intro(commit, kinds):
    return f"""# TOKAR

TOKAR is a trimmed current-mode 0.9 V supply regulator on IHP SG13G2 for the microphone preamplifier of a hearing-aid chip. It runs from one zinc-air cell, needs no external component, limits its own load current and is trimmed once, at 27 C, by five bits.

The regulator is the current-mode series regulator of van der Woerd, Serdijn, van Beynhem and Janse, "Low-Power Current-Mode 0.9-V Voltage Regulator" (Sections II and III). A follower of two npn13G2 holds vreg at Vbe plus Vrm across a low-ohmic reference, whose current is sensed, subtracted from a PTAT current Ilim and amplified 30 times by a current mirror that feeds vreg. The load current is therefore limited to about 30 Ilim. Vrm is a PTAT current through a polysilicon resistor string less a Vbe/R current taken out of its upper part, so the output is a blend of Vbe and PTAT with no first-order temperature coefficient. Five binary-weighted segments of the lower part of the string, which carries the PTAT current alone, trim the output in steps near 3.4 mV. A comparator on vreg and a successive-approximation logic find the code against a tester reference. A brown-out flag tells the rest of the chip when the cell has run too low, when the regulator has lost regulation, or when its code is not yet valid.

The IP contains the bias cell (tokar_ptat), the drawn regulation core (tokar_core), the trim comparator (tokar_comparator), the brown-out flag (tokar_bod) and the trim logic (tokar_trim). Every figure in this datasheet comes from sign-off run {commit} unless it names another. In that run, {kinds_sentence(kinds)[0].lower() + kinds_sentence(kinds)[1:]}
"""


def pins():
    return ("\n## Pins\n\n" + table(["Pin of tokar", "Direction", "Description"], TOKAR_PINS)
            + "\nThe trim logic runs on vreg and is used at production test only.\n\n"
            + table(["Pin of tokar_trim", "Direction", "Description"], LOGIC_PINS))


def operating(corner_list):
    supplies = [one["vdd"] for one in corner_list]
    temps = [one["temp"] for one in corner_list]
    rows = [
        ("Supply voltage, vdd", f"{min(supplies):g}", f"{max(supplies):g}", "V", "one zinc-air cell through 20 ohm"),
        ("Temperature", f"{min(temps):g}", f"{max(temps):g}", "C", ""),
        ("Load current", "0", "100", "uA", "preamplifier input stage"),
        ("Load capacitance on vreg", "", "100", "pF", "on chip, part of the load"),
    ]
    return "\n## Operating conditions\n\n" + table(["Quantity", "Min", "Max", "Unit", "Note"], rows)


def electrical_section(electrical, corner_list, kinds):
    corner_rows = [(one["name"], one["process"], f"{one['vdd']:g} V", f"{one['temp']:g} C",
                    ", ".join(f"{part} {one[part]}" for part in ("res", "cap", "hbt") if part in one) or "typical")
                   for one in corner_list]
    extracted = [BLOCKS.get(name, name) for name, kind in kinds.items() if kind == "extracted"]
    schematic = [BLOCKS.get(name, name) for name, kind in kinds.items() if kind == "schematic"]
    note = ""
    if extracted and schematic:
        note = (f" A source named \"extracted {join(extracted)}\" is a simulation of the whole circuit in which the {join(extracted)} "
                f"{'is' if len(extracted) == 1 else 'are'} the extracted layout (capacitance only) and the {join(schematic)} "
                f"{'runs' if len(schematic) == 1 else 'run'} from the schematic. The sign-off tool reports such rows as met or "
                "missed on the schematic, because not every block of the bench is drawn.")
    return f"""
## Electrical characteristics

Min and max are taken over the corners below, typical is the tt corner. The specification column gives the specification's limit, and the status is the sign-off run's.{note}

{table(["Corner", "Process", "Supply", "Temperature", "Passives and bipolars"], corner_rows)}
{electrical}"""


def procedure(vref, vref_ohm, settle):
    clocks = 5 * (settle + 1) + 1
    return f"""
## Trim procedure

The part is trimmed once at production test. The trim logic compares vreg with the tester reference, one bit at a time from trim4, and holds the code that leaves vreg within half a step of 0.900 V.

1. Hold the part at 27 C. Supply vdd at 1.3 V through at most 20 ohm and load vreg with 50 uA.
2. Drive vref_test with {vref:g} V, half a step above 0.900 V, from a source of {vref_ohm:g} ohm or less. Any error of this reference adds directly to the trimmed output.
3. Run clk at 1 MHz or less with vreg-level edges. Hold rst_n low for at least 30 us after vdd has reached 1.3 V, so that vreg has settled, then release it with start low.
4. Raise start for two clock periods. The search begins on the first rising clock edge at which start is seen high.
5. For each bit the logic sets the bit, waits {settle} clocks, strobes the comparator on a falling edge and clears the bit if cmp_out is 1. Wait for done to rise, {clocks} clocks after the start edge at most.
6. Read the code from trim[4:0] while done is high, and program it into the chip's fuses or OTP, which drive trim0..trim4 in operation.

A code of 0 or 31 means that the search ran into an end of the trim range, so vreg may lie outside its limit. The untrimmed spread lies well inside the range, so such a code points to a fault of the part or of the setup. Check the supply, load and reference and trim again. If the code is again 0 or 31, measure vreg at that code under the trim conditions and reject the part when it lies more than 5.2 mV from 0.900 V (half a step plus the comparator's offset allowance).
"""


def spread_section(values, corners, model, spread, commit):
    samples, predicted = [], []
    for name in corners:
        untrimmed = [value["value"] for value in values if value["row"] == "untrimmed" and value["where"]["corner"] == name]
        trimmed = [value["value"] for value in values if value["row"] == "accuracy" and value["where"]["corner"] == name]
        if not untrimmed or not trimmed:
            raise DatasheetError(f"the run has no drift samples at {name}")
        samples.append([name, len(untrimmed), f"{number(min(untrimmed))} to {number(max(untrimmed))}",
                        number(statistics.fmean(untrimmed)), f"{number(min(trimmed))} to {number(max(trimmed))}"])
        figures = model[name]
        predicted.append([name, f"{figures['code']:g}", number(figures["untrimmed_mv"]), number(figures["error_mv"]),
                          number(figures["vn_uv"]), number(figures["agreement_mv"])])
    statistics_rows = [
        ("Untrimmed output", number(spread["model_untrimmed_mean_mv"]), number(spread["model_untrimmed_sigma_mv"]),
         number(spread["drift_untrimmed_mean_mv"]), number(spread["drift_untrimmed_sigma_mv"])),
        ("Trimmed output", number(spread["model_trimmed_mean_mv"]), number(spread["model_trimmed_sigma_mv"]),
         number(spread["drift_trimmed_mean_mv"]), number(spread["drift_trimmed_sigma_mv"])),
    ]
    return f"""
## Untrimmed spread

Each part is trimmed because its untrimmed output spreads with device mismatch. The drift bench of run {commit} trims 10 mismatch samples at each corner at 27 C, 1.3 V and 50 uA, then holds the trimmed code and code 16 over 0 to 70 C, 1.2 to 1.45 V and 0 to 100 uA. The table gives the worst |vreg - 0.900 V| of each sample, from the transistors.

{table(["Corner", "Samples", "Untrimmed, range (mV)", "Untrimmed, mean (mV)", "Trimmed, range (mV)"], samples)}
The model bench of the same run fits the model to block runs at each corner, without mismatch, and predicts the trim code, the worst errors over the same conditions and the output noise. Its agreement is the largest difference from the transistors in output over temperature.

{table(["Corner", "Code", "Untrimmed (mV)", "Trimmed (mV)", "Noise, 100 Hz to 8 kHz (uV)", "Agreement (mV)"], predicted)}
The yield estimate of the same run (the Trim yield page) draws {spread['parts']:g} parts at each corner with seed {spread['seed']:g} from the mismatch that block runs measure, and compares the model's spread over the three corners with that of the drift bench's 30 transistor samples. It predicts that {number(spread['yield_15_pct'])}% of parts trim to within 15 mV and {number(spread['yield_10_pct'])}% to within 10 mV.

{table(["Output error", "Model mean (mV)", "Model sigma (mV)", "Transistors mean (mV)", "Transistors sigma (mV)"], statistics_rows)}"""


def area_section(core_area, wiring, checks, verdict, ratio, devices, estimates, logic, core_run):
    logic_estimate = logic / LOGIC_DENSITY
    total = core_area + sum(estimates.values()) + logic_estimate
    rows = [("tokar_core", "drawn", number(core_area))]
    rows += [(name, "estimated", number(area)) for name, area in estimates.items()]
    rows += [("tokar_trim", "estimated", number(logic_estimate)), ("Whole IP", "estimated", number(total))]
    state = ", ".join(f"{'extraction' if name == 'pex' else name.upper()} {status}" for name, status in checks.items())
    core = devices["tokar_core"]
    blocks = join(f"the {BLOCKS[name]} ({number(devices[name]['other'])} um2 of devices, {devices[name]['npn']} npn13G2 "
                  f"and {number(devices[name]['mim'])} um2 of MIM)" for name in estimates)
    return f"""
## Area

The regulation core is drawn. Its area and wiring come from the sign-off run of its own configuration ({Path(core_run).name}, verdict {verdict}, {state}), made from the same commit as the run above. The other blocks are not drawn yet, so their areas are estimates from their schematics.

{table(["Block", "Layout", "Area (um2)"], rows)}
The drawn core covers {number(core_area)} um2 and has {number(wiring)} fF of extracted wiring capacitance. It holds {core['npn']} npn13G2, {number(core['other'])} um2 of other devices (MOS gates and diffusions, rppd bodies) and {number(core['mim'])} um2 of MIM capacitors, which lie over the other devices. Counting each npn13G2 at the pitch of the core's rows ({NPN_PITCH[0]:g} by {NPN_PITCH[1]:g} um), the layout takes {ratio:.2f} times the area of the other devices. The estimate of each block is this ratio times its own device area, plus its npn13G2 at the same pitch, plus its MIM capacitors at full size, which are taken to need room of their own. The blocks contain {blocks}. The trim logic is its standard-cell area from Yosys with the kit's typical library ({number(logic)} um2) at an assumed placement density of {LOGIC_DENSITY:.0%}.
"""


def plot_section(commit, kinds):
    lines = ["\n## Plots\n",
             f"Each plot is simulated at the tt corner from the netlists of sign-off run {commit}, in which "
             f"{kinds_sentence(kinds)[0].lower() + kinds_sentence(kinds)[1:]} The benches' load stage, trim pins and 20 ohm supply "
             "resistance are the same as in sign-off.\n"]
    for name, caption in PLOTS:
        lines.append(f"![{Path(name).stem}](plots/{name})\n\n{caption}\n")
    lines.append("![tokar_core](tokar_core.png)\n\nLayout of the drawn regulation core, from layout/tokar_core.py.\n")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=ROOT / "build" / "signoff" / "tokar", type=Path)
    parser.add_argument("--core-run", type=Path)
    parser.add_argument("--yield", dest="yield_file", default=ROOT / "build" / "yield" / "yield.json", type=Path)
    parser.add_argument("--commit")
    parser.add_argument("--out", default=ROOT / "doc" / "datasheet.md", type=Path)
    args = parser.parse_args()
    if args.core_run is None:
        args.core_run = args.run.resolve().parent / "tokar_core"
    write(args)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
