#!/usr/bin/env python3
"""Fit the model to block runs at this corner, then hold its trim code in the whole regulator
at 0, 27 and 70 C and print the largest difference between model and transistors; the same
for the brown-out flag's thresholds against the threshold bench."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from drift import corner_header, hold_deck, hold_run, values  # noqa: E402
from flag_run import run as flag_ladder  # noqa: E402
from spice_run import SimulationError  # noqa: E402

from model import blocks, bod, tokar  # noqa: E402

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


def bod_model_mv(parameters, thresholds):
    """Largest |model - transistors| over both thresholds, each temperature and each vreg."""
    if not thresholds:
        raise SimulationError("no flag thresholds to judge")
    worst = 0.0
    for temperature, by_vreg in thresholds.items():
        for vreg, (fall, rise) in by_vreg.items():
            worst = max(worst, abs(bod.fall_threshold(parameters, temperature, vreg) - fall),
                        abs(bod.rise_threshold(parameters, temperature, vreg) - rise))
    return 1000 * worst


def flag(header, netlist, folder):
    """Flag parameters from block runs, and the threshold bench at each temperature."""
    ratios, offsets = blocks.run_flag_blocks(lambda t: corner_header(header, t, blocks.FLAG_VDD), netlist, folder)
    parameters = blocks.fit_flag(ratios, offsets)
    (folder / "flag_parameters.json").write_text(bod.to_json(parameters) + "\n")
    vregs = blocks.flag_vregs()
    thresholds = {}
    for t in blocks.TEMPERATURES:
        deck = blocks.threshold_deck(corner_header(header, t, blocks.FLAG_VDD), netlist)
        # the threshold bench's ladder
        thresholds[t] = blocks.read_thresholds(flag_ladder(deck, folder, f"flag_thresholds{t:g}", "100n", "50n"), vregs)
    return parameters, offsets, thresholds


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

    flag_parameters, (fall_offset, rise_offset), thresholds = flag(header, netlist, folder)
    for t, by_vreg in thresholds.items():
        for vreg, (fall, rise) in by_vreg.items():
            model_fall = bod.fall_threshold(flag_parameters, t, vreg)
            model_rise = bod.rise_threshold(flag_parameters, t, vreg)
            print(f"flag at {t:g} C and vreg {vreg:.3f} V: fall {fall:.5f} V, model {model_fall:.5f} V;"
                  f" rise {rise:.5f} V, model {model_rise:.5f} V")
    print(f"vos_fall_mv = {1000 * fall_offset:.4f}")
    print(f"vos_rise_mv = {1000 * rise_offset:.4f}")
    print(f"bod_model_mv = {bod_model_mv(flag_parameters, thresholds):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, tokar.ModelError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
