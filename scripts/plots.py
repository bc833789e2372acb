#!/usr/bin/env python3
"""The datasheet's plots, each simulated at the typical corner from a sign-off run's own netlists.

usage: plots.py [RUN] [--commit HASH] [--out doc/plots] [--work build/plots]

RUN is the run folder of the whole circuit (default build/signoff/tokar); its clone is the
folder three levels up, whose top cell, bench files and built logic the decks use.
"""

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import ScalarFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from datasheet import (DatasheetError, cell_kinds, corner, kinds_sentence, limits,  # noqa: E402
                       run_commit, typical_folder)
from settled import SHUNT, node_voltages, nodesets, off_flags  # noqa: E402
from spice_run import NUMBER, SimulationError, defined_cells, simulate  # noqa: E402

TRIM_TEMP, TRIM_VDD, TRIM_LOAD = 27, 1.3, 50e-6
MID_CODE = 16
VREF_TEST = 0.9017
FLAG_VREG = 0.9
WORKERS = 2
# the dc temperature sweep must land on the transient's state at both ends
AGREE_V = 0.5e-3
FIGURE = dict(figsize=(8, 5.4), dpi=100)
LARGEST_PNG = 100_000


class Run:
    """What the decks take from one sign-off run: models, netlists and the clone's bench files."""

    def __init__(self, folder, commit=None):
        self.folder = Path(folder).resolve()
        self.clone = self.folder.parents[2]
        self.commit = commit or run_commit(self.clone)
        typical = typical_folder(self.folder)
        self.header = models_header((typical / "header.spice").read_text())
        self.cells = typical / "cells.spice"
        self.kinds = cell_kinds(self.cells.read_text())
        self.corner = corner(limits(self.clone)[0], "tt")
        self.logic = self.clone / "build" / "cosim" / "tokar_trim.vvp"

    def caption(self, conditions, kinds=None):
        return f"Sign-off run {self.commit}, tt, {conditions}. {kinds_sentence(kinds or self.kinds)}"

    def bench_file(self, name):
        path = self.clone / "benches" / name
        if not path.is_file():
            raise SimulationError(f"no bench file {path}")
        return re.sub(r"(?im)^\.include\s+(\w+\.spice)\s*$", lambda m: self.bench_file(m[1]).rstrip("\n"), path.read_text())

    def includes(self):
        lines = [f'.include "{self.cells}"']
        if "tokar" not in defined_cells(self.cells.read_text()):
            lines.append(f'.include "{self.clone / "cells" / "tokar.spice"}"')
        lines.append(f'.include "{self.clone / "benches" / "preamp_load.spice"}"')
        return "\n".join(lines) + "\n"

    def regulator(self, code, load, supply):
        """The regulator on a static code, with the benches' load stage, pins and supply resistance."""
        return (f"{self.includes()}{self.bench_file('hookup.spice')}\n"
                f"rsup vdd0 vdd 20\nvclk clk 0 0\nvcode codev 0 {code}\n{load}\n{supply}\n")

    def deck(self, title, temp, vdd, body, control):
        return f"* {title}\n{self.header}.temp {temp:g}\n.param vdd={vdd:g}\n{body}\n{control}\n.end\n"


def models_header(text):
    """The run's header without its temperature and parameters, which each deck sets itself."""
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.(temp|param)\b", line):
            continue
        if re.match(r"(?i)\s*\.options?\b", line):
            line = re.sub(r"(?i)\btemp\s*=\s*\S+", "", line)
        lines.append(line)
    if not any(re.match(r"(?i)\s*\.lib\b", line) for line in lines):
        raise SimulationError("the run's header loads no device models")
    if any("_mismatch" in line for line in lines):
        raise SimulationError("the run's header draws mismatch; the plots need the typical corner alone")
    return "\n".join(lines) + "\n"


def load_label(iload):
    return "no load" if iload == 0 else f"{iload * 1e6:g} uA load"


def load_source(iload):
    return f"vils ilset 0 {iload / 9.5:.6g}"


def ramp_supply():
    return "vsup vdd0 0 pwl(0 0.05 10u {vdd})"


def prepare(folder):
    """A fresh work folder with ngspice's start-up file: one thread, the kit's compiled models."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = os.environ.get("PDK_ROOT")
    models = sorted(Path(kit, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi")) if kit else []
    if not models:
        raise SimulationError("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_singlescale", "set wr_vecnames"]
    (folder / ".spiceinit").write_text("\n".join(lines + [f"osdi {path}" for path in models]) + "\n")
    for old in folder.glob("*.txt"):
        old.unlink()
    return folder


def printed(log, name):
    """The last 'name = number' line of a log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log)
    if not found:
        raise SimulationError(f"the log has no figure {name}")
    return float(found[-1])


def table(path, columns):
    """The rows of a wrdata file (names on its first line), each of exactly columns numbers."""
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if len(words) != columns or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SimulationError(f"unread line in {path.name}: {line.strip()}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise SimulationError(f"{path.name} holds {len(rows)} points")
    return [list(column) for column in zip(*rows)]


def settle(run, folder, code, temp, vdd, iload, stem="settle"):
    """The regulator powered up from a supply ramp: its settled output, and its node voltages for a later op."""
    body = run.regulator(code, load_source(iload), ramp_supply())
    control = (".option reltol=1e-4 method=gear\n.save v(vreg)\n.control\ntran 500n 150u uic\n"
               "meas tran settled_vreg avg v(vreg) from=140u to=150u\necho \"settled_vreg = $&settled_vreg\"\n"
               f"wrnodev {stem}.ic\n.endc")
    (folder / f"{stem}.ic").unlink(missing_ok=True)
    log = simulate(run.deck(f"settle, {temp:g} C, {vdd:g} V, code {code}", temp, vdd, body, control), folder, stem)
    ic = folder / f"{stem}.ic"
    if not ic.is_file():
        raise SimulationError(f"{stem}: no node voltages written")
    return printed(log, "settled_vreg"), ic.read_text()


def small_signal(run, folder, code, temp, vdd, iload, supply, extra, analysis, stem):
    """A small-signal deck at the settled state: nodesets, off flags for idle bipolars, the shunt of settled.py."""
    settled, ic = settle(run, folder, code, temp, vdd, iload)
    (folder / "settled.nodeset").write_text(nodesets(ic))
    body = run.regulator(code, load_source(iload), supply) + extra
    flags = off_flags(body, node_voltages(ic))
    control = f"{SHUNT}.include settled.nodeset\n.control\n{flags}{analysis}\n.endc"
    return simulate(run.deck(stem, temp, vdd, body, control), folder, stem), settled


# jobs

def trim_code(run, work):
    """The code that the co-simulated trim logic finds at 27 C, 1.3 V and 50 uA."""
    folder = prepare(work / "trim")
    if not run.logic.is_file():
        raise SimulationError(f"{run.logic} is not built (make logic)")
    # ngspice lowers the case of a d_cosim path, so the logic is linked beside the deck
    link = folder / "tokar_trim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(run.logic)
    body = run.bench_file("trim_run.spice").replace("$ROOT/build/cosim/tokar_trim.vvp", "./tokar_trim.vvp")
    if "./tokar_trim.vvp" not in body:
        raise SimulationError("the trim run names no co-simulated logic")
    # done rises 86 clocks after the start pulse, near 132 us
    pins = "\n".join(f"meas tran pin{bit} find v(t{bit}) at=138u\necho \"pin{bit} = $&pin{bit}\"" for bit in range(5))
    control = (".save v(vreg) v(done) v(t0) v(t1) v(t2) v(t3) v(t4)\n.control\ntran 250n 140u uic\n"
               f"{pins}\nmeas tran done_v find v(done) at=138u\necho \"done_v = $&done_v\"\n.endc")
    body = f"{run.includes()}.param iload={TRIM_LOAD:g}\n{body}"
    log = simulate(run.deck("trim at 27 C", TRIM_TEMP, TRIM_VDD, body, control), folder, "trim")
    if printed(log, "done_v") < 0.45:
        raise SimulationError("the trim search did not finish")
    return sum(1 << bit for bit in range(5) if printed(log, f"pin{bit}") > 0.45)


def temperature(run, work, code, label):
    """Output against temperature on a held code: a dc sweep from the 27 C state, checked by transients at both ends."""
    # the trimmed code can be the middle one, so each curve has its own folder
    folder = prepare(work / f"temperature_{label}_code{code}")
    supply = f"vsup vdd0 0 {TRIM_VDD:g}"
    # sweeps start at 27 C, where the nodesets hold, and step so that they land on 0 and 70 C
    analysis = ("op\necho \"op_vreg = $&v(vreg)\"\n"
                "dc temp 27 0 -1.5\nwrdata cold.txt v(vreg)\n"
                "dc temp 27 70 2.15\nwrdata hot.txt v(vreg)")
    log, settled = small_signal(run, folder, code, TRIM_TEMP, TRIM_VDD, TRIM_LOAD, supply, "", analysis, "temperature")
    if abs(printed(log, "op_vreg") - settled) > AGREE_V:
        raise SimulationError(f"code {code}: the operating point at 27 C is not the settled state")
    cold, hot = table(folder / "cold.txt", 2), table(folder / "hot.txt", 2)
    temps = cold[0][::-1] + hot[0][1:]
    volts = cold[1][::-1] + hot[1][1:]
    if abs(temps[0]) > 1e-6 or abs(temps[-1] - 70) > 1e-6:
        raise SimulationError(f"code {code}: the sweep ran from {temps[0]:g} to {temps[-1]:g} C")
    for temp, volt in ((0, volts[0]), (70, volts[-1])):
        check, _ = settle(run, folder, code, temp, TRIM_VDD, TRIM_LOAD, stem=f"check{temp}")
        if abs(check - volt) > AGREE_V:
            raise SimulationError(f"code {code}: the sweep gives {volt:.5f} V at {temp} C, a transient {check:.5f} V")
    return temps, volts


def codes(run, work):
    """Output at each static code, stepped in one transient as the sweep bench does."""
    folder = prepare(work / "codes")
    steps = " ".join(f"{100 + 8 * k}u {k - 1} {100 + 8 * k}.01u {k}" for k in range(1, 32))
    body = run.regulator(f"pwl(0 0 {steps})", load_source(TRIM_LOAD), ramp_supply())
    measures = "\n".join(f"meas tran code{k} avg v(vreg) from={105 + 8 * k}u to={108 + 8 * k}u\necho \"code{k} = $&code{k}\""
                         for k in range(32))
    # trapezoidal, as the sweep bench, which stalled under gear at tt
    control = f".option reltol=1e-4 method=trap\n.save v(vreg)\n.control\ntran 100n 356u uic\n{measures}\n.endc"
    log = simulate(run.deck("output at each trim code", TRIM_TEMP, TRIM_VDD, body, control), folder, "codes")
    return list(range(32)), [printed(log, f"code{k}") for k in range(32)]


def load_line(run, work):
    """Output against load current, ramped from 0 to 665 uA over 200 us after the output has settled."""
    folder = prepare(work / "load")
    body = run.regulator(MID_CODE, "vils ilset 0 pwl(0 0 100u 0 300u 70u)", ramp_supply())
    control = (".option reltol=1e-4 method=gear\n.save v(vreg) i(vld)\n.control\ntran 200n 300u uic\n"
               "meas tran noload avg v(vreg) from=90u to=100u\necho \"noload = $&noload\"\n"
               "linearize v(vreg) i(vld)\nwrdata load.txt v(vreg) i(vld)\n.endc")
    log = simulate(run.deck("output against load", run.corner["temp"], run.corner["vdd"], body, control), folder, "load")
    time_s, volts, amps = table(folder / "load.txt", 3)
    ramp = [index for index, moment in enumerate(time_s) if moment >= 100e-6]
    return [amps[i] for i in ramp], [volts[i] for i in ramp], printed(log, "noload")


def supply_rejection(run, work, iload):
    """Supply rejection, then output impedance from a current into vreg, at 1.2 V."""
    name = f"rejection_{iload * 1e6:g}ua"
    folder = prepare(work / name)
    supply = "vsup vdd0 0 dc {vdd} ac 1"
    analysis = ("ac dec 20 10 10meg\nlet rejection_db = -db(v(vreg)/v(vdd0))\nwrdata rejection.txt rejection_db\n"
                "alter vsup ac = 0\nalter iinj ac = 1\n"
                "ac dec 20 10 10meg\nlet impedance_ohm = mag(v(vreg))\nwrdata impedance.txt impedance_ohm")
    small_signal(run, folder, MID_CODE, run.corner["temp"], 1.2, iload, supply, "iinj 0 vreg dc 0 ac 0\n", analysis, "rejection")
    return table(folder / "rejection.txt", 2), table(folder / "impedance.txt", 2)


def noise(run, work, iload):
    folder = prepare(work / f"noise_{iload * 1e6:g}ua")
    supply = "vsup vdd0 0 dc {vdd} ac 1"
    analysis = ("noise v(vreg) vsup dec 20 100 8k\nsetplot noise1\nwrdata density.txt onoise_spectrum\n"
                "setplot noise2\necho \"total = $&onoise_total\"")
    log, _ = small_signal(run, folder, MID_CODE, run.corner["temp"], run.corner["vdd"], iload, supply, "", analysis, "noise")
    return table(folder / "density.txt", 2), printed(log, "total")


def flag_netlist(run):
    """The cells of the run's threshold bench at tt, without mismatch."""
    folders = [folder for folder in sorted((run.folder / "spec" / "bod_threshold").glob("tt*"))
               if "sample" not in folder.name and (folder / "cells.spice").is_file()]
    if not folders:
        raise SimulationError(f"the run has no bod_threshold folder at tt with its cells.spice in {run.folder}/spec")
    cells = folders[0] / "cells.spice"
    if "tokar_bod" not in defined_cells(cells.read_text()):
        raise SimulationError(f"{cells} defines no tokar_bod")
    return cells


def flag_deck(run, cells):
    """The threshold bench on the run's cells, one pass at FLAG_VREG, its waveforms and ramp times written out."""
    text = run.bench_file("bod_threshold.spice")
    circuit, marker, control = text.partition("\n.control\n")
    if not marker:
        raise SimulationError("bod_threshold.spice has no control block")
    control = re.sub(r"(?im)^\s*\.end\s*$", "", control).rstrip()
    passes = re.findall(r"(?m)^[ \t]*foreach vr .*$", control)
    runs = re.findall(r"(?m)^([ \t]*)tran .*$", control)
    if len(passes) != 1 or len(runs) != 1:
        raise SimulationError("bod_threshold.spice no longer holds one vreg loop around one transient")
    control = control.replace(passes[0], f"foreach vr {FLAG_VREG:g}")
    indent = runs[0]
    ramps = "".join(f"\n{indent}echo \"{name} = $&{time}\"" for name, time in
                    (("fall_from", "t2"), ("fall_to", "t3"), ("rise_from", "t4"), ("rise_to", "t5")))
    control = re.sub(r"(?m)^[ \t]*tran .*$", lambda m: f"{m[0]}\n{indent}wrdata flag.txt v(vdd) v(cellok){ramps}", control)
    body = f'.include "{cells}"\n{circuit}'
    return run.deck(f"flag thresholds, vreg {FLAG_VREG:g} V", TRIM_TEMP, run.corner["vdd"], body, ".control\n" + control)


def ramp(waves, first, last):
    """vdd and cell_ok from first to last."""
    time_s, vdd, ok = waves
    points = [(vdd[i], ok[i]) for i, moment in enumerate(time_s) if first <= moment <= last]
    if len(points) < 2:
        raise SimulationError(f"the ramp from {first:g} s holds {len(points)} points")
    return [list(column) for column in zip(*points)]


def flag_threshold(run, work):
    """cell_ok against vdd on the falling and rising ramps, and the thresholds that the bench measures."""
    folder = prepare(work / "flag")
    cells = flag_netlist(run)
    log = simulate(flag_deck(run, cells), folder, "flag")
    if printed(log, "ok_before") < 0.45:
        raise SimulationError("the flag is not set at 1.45 V before the ramps")
    waves = table(folder / "flag.txt", 3)
    return dict(falling=ramp(waves, printed(log, "fall_from"), printed(log, "fall_to")),
                rising=ramp(waves, printed(log, "rise_from"), printed(log, "rise_to")),
                fall_v=printed(log, "fall_v"), rise_v=printed(log, "rise_v"),
                kinds=cell_kinds(cells.read_text()))


# figures

def finish(figure, run, conditions, path, kinds=None):
    figure.text(0.01, 0.01, run.caption(conditions, kinds), fontsize=7.5, ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, metadata={"Source": f"sign-off run {run.commit}", "Software": "scripts/plots.py"})
    plt.close(figure)
    if path.stat().st_size > LARGEST_PNG:
        raise SimulationError(f"{path} is {path.stat().st_size} bytes")


def plot_temperature(run, out, trimmed_code, trimmed, middle):
    figure, axes = plt.subplots(**FIGURE)
    curves = [(trimmed_code, trimmed, "-", f"code {trimmed_code}, found by the trim at 27 C")]
    if trimmed_code == MID_CODE:
        curves[0] = curves[0][:3] + (f"code {MID_CODE}, untrimmed and found by the trim at 27 C",)
    else:
        curves.append((MID_CODE, middle, "--", f"code {MID_CODE}, untrimmed"))
    for code, (temps, volts), style, label in curves:
        axes.plot(temps, [1000 * v for v in volts], style, marker=".", label=label)
    axes.axhline(900, color="grey", linewidth=0.8)
    axes.set(xlabel="Temperature (C)", ylabel="vreg (mV)", xlim=(0, 70), title="Output against temperature, held code")
    axes.grid(alpha=0.3)
    axes.legend()
    finish(figure, run, f"{TRIM_VDD:g} V, {TRIM_LOAD * 1e6:g} uA load", out / "temperature.png")


def plot_codes(run, out, code_list, volts, trimmed_code):
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(code_list, [1000 * v for v in volts], marker="o", markersize=3.5)
    axes.plot([trimmed_code], [1000 * volts[trimmed_code]], "s", color="C3", label=f"code {trimmed_code}, found by the trim")
    axes.axhline(1000 * VREF_TEST, color="grey", linewidth=0.8, linestyle="--", label=f"vref_test {VREF_TEST:g} V")
    axes.set(xlabel="Trim code (trim4..trim0)", ylabel="vreg (mV)", xlim=(-0.5, 31.5), title="Output at each trim code, static code")
    axes.grid(alpha=0.3)
    axes.legend()
    finish(figure, run, f"{TRIM_TEMP} C, {TRIM_VDD:g} V, {TRIM_LOAD * 1e6:g} uA load", out / "trim_codes.png")


def plot_rejection(run, out, results):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 6), dpi=100)
    for iload, ((frequency, rejection), (_, impedance)) in results:
        label = load_label(iload)
        top.semilogx(frequency, rejection, label=label)
        bottom.loglog(frequency, impedance, label=label)
    top.set(ylabel="Supply rejection (dB)", title="Supply rejection and output impedance")
    bottom.set(xlabel="Frequency (Hz)", ylabel="Output impedance (ohm)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3, which="both")
        axes.legend()
    finish(figure, run, f"{run.corner['temp']:g} C, 1.2 V, code {MID_CODE}, 100 pF on vreg", out / "supply_rejection.png")


def plot_noise(run, out, results):
    figure, axes = plt.subplots(**FIGURE)
    for iload, ((frequency, density), total) in results:
        axes.loglog(frequency, [1e9 * d for d in density], label=f"{load_label(iload)}, {1e6 * total:.1f} uV rms over 100 Hz to 8 kHz")
    axes.set(xlabel="Frequency (Hz)", ylabel="Output noise density (nV/sqrt(Hz))", title="Output noise, from .noise")
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    finish(figure, run, f"{run.corner['temp']:g} C, {run.corner['vdd']:g} V, code {MID_CODE}", out / "noise.png")


def plot_load(run, out, amps, volts, noload):
    figure, axes = plt.subplots(**FIGURE)
    axes.plot([1e6 * a for a in amps], [1000 * v for v in volts])
    axes.axhline(1000 * (noload - 0.05), color="grey", linewidth=0.8, linestyle="--", label="50 mV below the output at no load")
    axes.axvspan(0, 100, color="C2", alpha=0.1, label="operating range, 0 to 100 uA")
    axes.set(xlabel="Load current (uA)", ylabel="vreg (mV)", title="Output against load current")
    axes.grid(alpha=0.3)
    axes.legend()
    finish(figure, run, f"{run.corner['temp']:g} C, {run.corner['vdd']:g} V, code {MID_CODE}, load ramped over 200 us",
           out / "load.png")


def plot_flag(run, out, flag):
    figure, axes = plt.subplots(**FIGURE)
    axes.plot(*flag["falling"], color="C0", label="vdd falling")
    axes.plot(*flag["rising"], color="C1", linestyle="--", label="vdd rising")
    for key, label, color in (("fall_v", "falling", "C0"), ("rise_v", "rising", "C1")):
        axes.axvline(flag[key], color=color, linewidth=0.8, linestyle=":")
        axes.plot([flag[key]], [0.45], "o", color=color, label=f"{label} threshold, {flag[key]:.4f} V")
    axes.set(xlabel="vdd (V)", ylabel="cell_ok (V)", ylim=(-0.05, 1.25), title="Brown-out flag, cell_ok against vdd")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper center", ncol=2)
    finish(figure, run, f"{TRIM_TEMP} C, vreg held at {FLAG_VREG:.3f} V through 5 ohm, vdd ramped at 0.1 mV/us, "
                        "thresholds where cell_ok crosses 0.45 V",
           out / "brown_out.png", flag["kinds"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=ROOT / "build" / "signoff" / "tokar", type=Path)
    parser.add_argument("--commit")
    parser.add_argument("--out", default=ROOT / "doc" / "plots", type=Path)
    parser.add_argument("--work", default=ROOT / "build" / "plots", type=Path)
    args = parser.parse_args()
    started = time.monotonic()

    run = Run(args.run, args.commit)
    work = args.work.resolve()

    def trimmed():
        code = trim_code(run, work)
        return code, temperature(run, work, code, "trimmed")

    # longest first
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {
            "trimmed": pool.submit(trimmed),
            "codes": pool.submit(codes, run, work),
            "load": pool.submit(load_line, run, work),
            "middle": pool.submit(temperature, run, work, MID_CODE, "middle"),
            "rejection": [(iload, pool.submit(supply_rejection, run, work, iload)) for iload in (0.0, 100e-6)],
            "noise": [(iload, pool.submit(noise, run, work, iload)) for iload in (0.0, 100e-6)],
            "flag": pool.submit(flag_threshold, run, work),
        }
    failures = []
    results = {}
    for name, job in jobs.items():
        try:
            results[name] = [(iload, one.result()) for iload, one in job] if isinstance(job, list) else job.result()
        except (SimulationError, DatasheetError, OSError) as error:
            failures.append(f"{name}: {error}")
    if failures:
        raise SimulationError("; ".join(failures))

    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    code, trimmed_curve = results["trimmed"]
    plot_temperature(run, out, code, trimmed_curve, results["middle"])
    plot_codes(run, out, *results["codes"], code)
    plot_rejection(run, out, results["rejection"])
    plot_noise(run, out, results["noise"])
    plot_load(run, out, *results["load"])
    plot_flag(run, out, results["flag"])
    print(f"plots: run {run.commit}, trim code {code}, {time.monotonic() - started:.0f} s, in {out}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, DatasheetError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
