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
