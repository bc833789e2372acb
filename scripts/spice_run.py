"""ngspice runs of the command benches: one deck a run, its log written as it goes."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the levels above the listed leaves, lowest first
LEVELS = ("tokar_core", "tokar")


class SimulationError(RuntimeError):
    pass


def simulate(deck, folder, stem):
    """Run one deck in folder; the log is written while ngspice runs, so a stopped run leaves it."""
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    log_path = folder / f"{stem}.log"
    with log_path.open("w") as log_file:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log_file,
                              stderr=subprocess.STDOUT, text=True)
    log = log_path.read_text()
    problems = [line for line in log.splitlines()
                if re.search(r"(?i)^\s*error\b|timestep too small|simulation\(s\) aborted|no such vector", line)]
    if done.returncode or problems:
        raise SimulationError(f"{stem}: " + (problems[0] if problems else f"ngspice exit {done.returncode}"))
    return log


def simulate_ladder(attempts, folder, run=simulate):
    """Each attempt (name, deck maker, how) in turn while the last one stalled on timestep too
    small; a deck is made only when its attempt comes, and every log is kept."""
    for index, (name, make, how) in enumerate(attempts):
        if index:
            previous = attempts[index - 1][0]
            print(f"{previous} stalled ({previous}.log); run again {how}", file=sys.stderr)
        try:
            return run(make(), folder, name)
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or index == len(attempts) - 1:
                raise
    raise SimulationError("no attempt to run")


def simulate_finer(deck, folder, stem, coarse, fine, run=simulate, second=None):
    """One deck; if it stalls, once more at the second step where one is given (a coarse step
    that moves every time point, and so the place where a Newton iterate may wander), then at
    the fine step."""
    def at(step):
        def make():
            text = deck.replace(f"tran {coarse} ", f"tran {step} ")
            if text == deck:
                raise SimulationError(f"{stem}: stalled, and has no tran at {coarse} to run at {step}")
            return text
        return make

    attempts = [(stem, lambda: deck, "")]
    if second:
        attempts.append((f"{stem}_second", at(second), f"at {second}"))
    attempts.append((f"{stem}_fine", at(fine), f"at {fine}"))
    return simulate_ladder(attempts, folder, run)


def segment_file(piece, index):
    """The node voltages that a piece of a segmented run writes at the end of segment index."""
    return f"{piece}_end{index}.ic"


def segment_ends(log):
    """Each segment_end that a piece printed, in its own time."""
    found = []
    for line in log.splitlines():
        match = re.match(r"\s*segment_end\s*=\s*(\S+)", line)
        if match:
            if not re.fullmatch(NUMBER, match[1]):
                raise SimulationError(f"segment_end is not a number: {line.strip()}")
            found.append(float(match[1]))
    return found


def simulate_segments(make, ends, folder, stem, ways, limit, origins=None, run=simulate, tolerance=20e-9):
    """One analog transient in segments, segment k ending at ends[k] from the run's start.

    make(first, last, start, way, piece) gives the deck of a piece that runs segments first to
    last, prints segment_end (its own time) after each one and writes segment_file(piece, k);
    start is None for a piece that powers up from zero, else (time, node voltage file) of the
    end of the segment before, or of the segment that origins gives for first (a branch, which
    starts a piece of its own). A segment that stalls runs again alone from its start with each
    (name, how) of ways in turn, and the run goes on from its end; at most limit reruns, each
    printed to stderr, every log kept. Returns (piece, start time, first segment, segment ends)
    for each piece that ran."""
    origins = origins or {}
    finished, pieces, first, tries, reruns, piece = {}, [], 0, [], 0, stem
    while first < len(ends):
        last = first if tries else min([index - 1 for index in origins if index > first] + [len(ends) - 1])
        start = finished[origins.get(first, first - 1)] if first else None
        offset = start[0] if start else 0.0
        stall = None
        try:
            log = run(make(first, last, start, tries[0][0] if tries else None, piece), folder, piece)
        except SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            stall = str(error)
            log = (folder / f"{piece}.log").read_text()
        done = [offset + time for time in segment_ends(log)]
        if len(done) > last - first + 1:
            raise SimulationError(f"{piece}: {len(done)} segment ends printed for {last - first + 1} segments")
        for index, time in enumerate(done, start=first):
            if abs(time - ends[index]) > tolerance:
                raise SimulationError(f"{piece}: segment {index} ended at {time:.6g} s, not at {ends[index]:.6g} s")
            finished[index] = (time, folder / segment_file(piece, index))
        pieces.append((piece, offset, first, done))

        if stall is None:
            if len(done) < last - first + 1:
                raise SimulationError(f"{piece}: ended in segment {first + len(done)} without a stall")
            first, tries, piece = last + 1, [], f"{stem}_from{last + 1}"
            continue

        stalled = first + len(done)
        tries = tries[1:] if tries and stalled == first else list(ways)
        if not tries or reruns == limit:
            raise SimulationError(f"{piece}: segment {stalled} stalled after {reruns} reruns: {stall}")
        reruns += 1
        # ngspice's words void runs
        print(f"{piece} stalled in segment {stalled} ({piece}.log); segment {stalled} again alone {tries[0][1]}",
              file=sys.stderr)
        first, piece = stalled, f"{stem}_segment{stalled}_{tries[0][0]}"
    return pieces


def defined_cells(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def includes(netlist):
    """The run's netlist, then each level above its leaves that it does not define itself."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"no netlist at {netlist}")
    defined = defined_cells(netlist.read_text())
    lines = [f'.include "{netlist}"']
    lines += [f'.include "{ROOT / "cells" / level}.spice"' for level in LEVELS if level not in defined]
    lines.append(f'.include "{ROOT / "benches" / "preamp_load.spice"}"')
    return "\n".join(lines) + "\n"


def core_is_flat(netlist):
    """True where the run's tokar_core is an extracted netlist, which holds no subcircuit instance."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\s*\.subckt\s+tokar_core\b(.*?)^\s*\.ends", text)
    if not body:
        return False
    return not re.search(r"(?im)^\s*x\S*\s.*\btokar_(?:vbe|vrm|mirror)\s*$", body[1])


def probe_names(text, flat):
    """Benches name the core's inner nets by their labels in the drawn core (xcore.xvrm_nc:
    the schematic's name with the instance joined by '_'); a schematic core has them at
    xcore.xvrm.nc instead."""
    if flat:
        return text
    return re.sub(r"(?i)\b(xcore\.x(?:vbe|vrm|mir))_(\w+)", r"\1.\2", text)


def bench_text(name):
    """A bench file with its own includes of bench files inlined, since the run folder is elsewhere."""
    path = ROOT / "benches" / name
    if not path.is_file():
        raise SimulationError(f"no bench file {path}")

    def inline(match):
        return bench_text(match[1]).rstrip("\n")

    return re.sub(r"(?im)^\.include\s+(\w+\.spice)\s*$", inline, path.read_text())
