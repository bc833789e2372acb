#!/usr/bin/env python3
"""Trim at 27 C, 1.3 V and 50 uA, then hold the code over temperature, supply and load."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from spice_run import NUMBER, ROOT, SimulationError, bench_text, includes, simulate, simulate_finer  # noqa: E402

TARGET = 0.900
MID_CODE = 16
TEMPERATURES = (0, 27, 70)
POINTS = 4
# a stalled hold reruns at a second coarse step, which moves every time point (a hold at
# 500 ns that stalled where the supply leaves dropout ran through at 400 ns in 1.8 min,
# where its 50 ns rerun outlasted the bench's 15 minutes), and then fine
HOLD_STEP, SECOND_STEP, FINE_STEP = "500n", "400n", "50n"
HOLD_STOP = "108u"
# default trtol beside xspice bridges
XTRTOL = "set xtrtol=7"


def corner_header(text, temperature, vdd):
    """The tool's header with this run's temperature and supply in place of the corner's."""
    lines = [line for line in text.splitlines() if not re.match(r"(?i)\s*\.temp\b|\s*\.param\s+vdd\s*=", line)]
    if not any(re.match(r"(?i)\s*\.lib\b|\s*\.include\b", line) for line in lines):
        raise SimulationError("the header loads no device models")
    return "\n".join(lines + [f".temp {temperature:g}", f".param vdd={vdd:g}"]) + "\n"


def values(text, name):
    """Every number printed as 'name = number'; a line of that name without a number is an error."""
    found = []
    for line in text.splitlines():
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line)
        if match:
            if not re.fullmatch(NUMBER, match[1]):
                raise SimulationError(f"{name} is not a number: {line.strip()}")
            found.append(float(match[1]))
    return found


def worst_error_mv(volts, target=TARGET):
    if not volts:
        raise SimulationError("no output voltage to judge")
    return 1000 * max(abs(v - target) for v in volts)


def code_from_pins(levels, threshold):
    """The trim code from the five pin voltages, bit 0 first."""
    if len(levels) != 5:
        raise SimulationError(f"expected five trim pins, got {len(levels)}")
    return sum(1 << bit for bit, level in enumerate(levels) if level > threshold)


def trim_deck(header, netlist, logic):
    body = bench_text("trim_run.spice").replace("$ROOT/build/cosim/tokar_trim.vvp", logic)
    if logic not in body:
        raise SimulationError("the trim run names no co-simulated logic")
    pins = "\n".join(f"meas tran trim_pin_v find v(t{bit}) at=158u" for bit in range(5))
    control = (f".save v(vreg) v(done) v(t0) v(t1) v(t2) v(t3) v(t4)\n.control\n{XTRTOL}\ntran 250n 160u uic\n{pins}\nmeas tran trim_done_v find v(done) at=158u\n"
               "meas tran trim_vreg avg v(vreg) from=150u to=158u\n.endc")
    return f"* drift trim\n{header}{includes(netlist)}.param iload=50u\n{body}\n{control}\n.end\n"


def same_state(trim_vreg, check, tolerance=1e-3):
    """The hold's dc output at the trim conditions must be the trim run's (same mismatch draw, same state)."""
    if len(check) != 1:
        raise SimulationError(f"the hold printed {len(check)} outputs at the trim conditions")
    if abs(check[0] - trim_vreg) > tolerance:
        raise SimulationError(f"the hold gives {check[0]:.5f} V at the trim conditions, the trim run {trim_vreg:.5f} V")


def circuit(header, netlist, code):
    """The hold's circuit: the trim run's regulator and load, in the same order, on a fixed code."""
    hookup = bench_text("hookup.spice")
    return (f"{header}{includes(netlist)}.param iload=0 code={code}\n{hookup}\n"
            f"rsup vdd0 vdd 20\nvclk clk 0 0\nvcode codev 0 {code}\n")


# supply and load of a hold run: the trim conditions (1.3 V, 50 uA), then 1.2 V at no
# load and at 100 uA, then 1.45 V at 100 uA and at no load; the load's reference is iload/9.5
HOLD_SUPPLY = "vsup vdd0 0 pwl(0 0.05 20u 1.3 60u 1.3 62u 1.2 84u 1.2 86u 1.45)"
HOLD_LOAD = "vils ilset 0 pwl(0 5.263u 60u 5.263u 62u 0 72u 0 74u 10.5u 96u 10.5u 98u 0)"
CHECK_WINDOW = (55e-6, 60e-6)
HOLD_WINDOWS = ((68e-6, 72e-6), (80e-6, 84e-6), (92e-6, 96e-6), (104e-6, 108e-6))


def hold_deck(header, netlist, codes, check=False):
    """For each code, a transient from a supply ramp through the hold conditions.

    A transient reaches the state that the chip powers up into at every corner and in
    every sample; dc sweeps from nodesets fell into gmin stepping and wrong states
    when the load changed. With check, the first code's run also prints its output at
    the trim conditions."""
    control = []
    for index, code in enumerate(codes):
        control += [f"alter vcode dc = {code}", f"tran {HOLD_STEP} {HOLD_STOP} uic", f"let hold_code = {code}", "print hold_code"]
        if check and index == 0:
            control.append(f"meas tran check_vreg avg v(vreg) from={CHECK_WINDOW[0]:g} to={CHECK_WINDOW[1]:g}")
        control += [f"meas tran hold_vreg avg v(vreg) from={first:g} to={last:g}" for first, last in HOLD_WINDOWS]
    control = "\n".join([".save v(vreg)", ".control", *control, ".endc"])
    return (f"* drift hold\n{circuit(header, netlist, codes[0])}{HOLD_SUPPLY}\n{HOLD_LOAD}\n"
            f".option reltol=1e-4 method=gear\n{control}\n.end\n")


def hold_run(deck, folder, stem):
    """One hold deck; on a stall, once more at the fine step."""
    return simulate_finer(deck, folder, stem, HOLD_STEP, FINE_STEP, run=simulate, second=SECOND_STEP)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # ngspice lowers the case of a d_cosim path, so the logic is linked beside the deck
    logic = folder / "tokar_trim.vvp"
    logic.unlink(missing_ok=True)
    built = ROOT / "build" / "cosim" / "tokar_trim.vvp"
    if not built.is_file():
        raise SimulationError(f"{built} is not built (make logic)")
    logic.symlink_to(built)
    log = simulate(trim_deck(corner_header(header, 27, 1.3), netlist, "./tokar_trim.vvp"), folder, "trim")
    pins = values(log, "trim_pin_v")
    code = code_from_pins(pins, threshold=0.45)
    if values(log, "trim_done_v")[-1] < 0.45:
        raise SimulationError("the trim search did not finish")
    trim_vreg = values(log, "trim_vreg")[-1]

    trimmed, untrimmed = [], []
    for temperature in TEMPERATURES:
        deck = hold_deck(corner_header(header, temperature, 1.3), netlist, [code, MID_CODE], check=temperature == 27)
        log = hold_run(deck, folder, f"hold{temperature}")
        if temperature == 27:
            same_state(trim_vreg, values(log, "check_vreg"))
        codes, volts = values(log, "hold_code"), values(log, "hold_vreg")
        if codes != [code, MID_CODE] or len(volts) != 2 * POINTS:
            raise SimulationError(f"hold at {temperature} C printed {len(volts)} points for codes {codes}")
        half = len(volts) // 2
        trimmed += volts[:half]
        untrimmed += volts[half:]

    print(f"code = {code}")
    print(f"error_mv = {worst_error_mv(trimmed):.4f}")
    print(f"untrimmed_mv = {worst_error_mv(untrimmed):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError, IndexError) as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
