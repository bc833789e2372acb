#!/usr/bin/env python3
"""Fit the model to block runs at this corner, then hold its trim code in the whole regulator
at 0, 27 and 70 C and print the largest difference between model and transistors."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from drift import corner_header, hold_deck, hold_run, values  # noqa: E402
from spice_run import SimulationError  # noqa: E402

from model import blocks, tokar  # noqa: E402

# hold windows of the drift bench: (vdd, load) in order, after the check at the trim conditions
WINDOWS = ((1.2, 0.0), (1.2, 100e-6), (1.45, 100e-6), (1.45, 0.0))
LOAD_STEP = 100e-6


def hold(header, netlist, folder, temperature, code):
    """vreg at the trim conditions, then at each hold window, with the code held."""
    deck = hold_deck(corner_header(header, temperature, tokar.TRIM_VDD), netlist, [code], check=True)
    log = hold_run(deck, folder, f"hold{temperature:g}_code{code}")
    check, held = values(log, "check_vreg"), values(log, "hold_vreg")
    if len(check) != 1 or len(held) != len(WINDOWS):
        raise SimulationError(f"hold at {temperature:g} C printed {len(check)} and {len(held)} outputs")
    return [((tokar.TRIM_VDD, tokar.TRIM_LOAD), check[0])] + list(zip(WINDOWS, held))


def loop_figures(points):
    """Output impedance and line sensitivity from the hold windows at one temperature."""
    volts = dict(points)
    low, high = tokar.HOLD_VDDS
    zout = ((volts[(low, 0.0)] - volts[(low, LOAD_STEP)]) + (volts[(high, 0.0)] - volts[(high, LOAD_STEP)])) / 2 / LOAD_STEP
    sline = ((volts[(high, 0.0)] + volts[(high, LOAD_STEP)]) - (volts[(low, 0.0)] + volts[(low, LOAD_STEP)])) / 2 / (high - low)
    return zout, sline


def agreement_mv(parameters, code, held):
    """Largest |model - transistors| over the held temperatures and conditions."""
    worst = 0.0
    for temperature, points in held.items():
        for (vdd, load), volts in points:
            worst = max(worst, abs(tokar.vreg(parameters, temperature, code, vdd, load) - volts))
    return 1000 * worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    runs = blocks.run_blocks(lambda t: corner_header(header, t, tokar.TRIM_VDD), netlist, folder)

    # zout and sline move the code only through 50 uA of load, so a first code is held at 27 C
    # for them, and held again only if the code then moves
    code = tokar.trim_code(blocks.fit(runs, 0.0, 0.0))
    held = {27.0: hold(header, netlist, folder, 27.0, code)}
    parameters = blocks.fit(runs, *loop_figures(held[27.0]))
    if tokar.trim_code(parameters) != code:
        code = tokar.trim_code(parameters)
        held[27.0] = hold(header, netlist, folder, 27.0, code)
        parameters = blocks.fit(runs, *loop_figures(held[27.0]))
    held.update((t, hold(header, netlist, folder, t, code)) for t in tokar.HOLD_TEMPS if t != 27.0)
    zout = parameters.zout
    (folder / "parameters.json").write_text(tokar.to_json(parameters) + "\n")

    print(f"code = {code}")
    print(f"agreement_mv = {agreement_mv(parameters, code, held):.4f}")
    print(f"error_mv = {tokar.worst_error_mv(parameters, code):.4f}")
    print(f"untrimmed_mv = {tokar.worst_error_mv(parameters, tokar.MID_CODE):.4f}")
    print(f"vn_uv = {tokar.noise_uv(parameters):.4f}")
    print(f"zout_ohm = {zout:.4f}")
    print(f"step_mv = {1000 * tokar.ip(parameters, 27.0) * parameters.ru.at(27.0):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, tokar.ModelError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
